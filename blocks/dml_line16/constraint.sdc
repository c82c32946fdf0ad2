# Constraints of dml_line16 in static mode
#
# The line has no clock. A virtual clock times the path from A to X: the line takes about
# 12 ns at tt and 18 ns at ss for a rising edge (Liberty reference point), so 40 ns leaves
# the flow nothing to repair there. CLK is the mode port, held at its static level. S0 and S1
# choose dml_pdly2's tap and are timed as data ports.
current_design dml_line16

set clk_period 40.0
create_clock -name vclk -period $clk_period

set_case_analysis 1 [get_ports CLK]
set_input_delay 0 -clock vclk [get_ports {A S0 S1}]
set_output_delay 0 -clock vclk [get_ports X]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {A S0 S1 CLK}]
set_load 0.01 [get_ports X]
