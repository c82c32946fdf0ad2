# Expected verdict of each case of dml_topology.
#
# netlist defaults to the case's name with .cir; mode, scope and cells are the deck's options.
# status: 0 silent, 1 findings, 2 input refused. fires counts the findings by rule, and says is
# a piece of text that the deck must print.

[same_type_cascade]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.3" = 1 }
says = "precharge contention: footless Type-A gate at Y takes n1, which is high during precharge"

[same_type_cascade_b]
mode = "CLKB:0"
scope = "cell"
status = 1
fires = { "DML.3" = 1 }
says = "precharge contention: headless Type-B gate at Y takes n1, which is low during precharge"

[restore_at_limit]
mode = "CLK:1"
scope = "cell"
status = 0
says = "largest self-restore fraction 0.5000"

[restore_past_limit]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.2" = 1 }
says = "self-restore 0.745 um over evaluation 1.48 um = 0.5034, above the limit 0.5"

# dml_inva_ft at and just past the fraction; its footer counts on neither side
[inva_ft_restore_at_limit]
mode = "CLK:1"
scope = "cell"
status = 0
says = "1 type_a_footed, largest self-restore fraction 0.5000"

[inva_ft_restore_past_limit]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.2" = 1 }
says = "footed Type-A gate at Y: self-restore 0.375 um over evaluation 0.74 um = 0.5068, above the limit 0.5"

[restore_fingers_at_limit]
mode = "CLK:1"
scope = "cell"
status = 0
says = "largest self-restore fraction 0.5000"

[restore_multiplier_past_limit]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.2" = 1 }
says = "self-restore 0.75 um over evaluation 1.48 um"

[precharge_internal]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.1" = 1 }
says = "sits on an internal node, not on the output Y"

[precharge_wrong_kind]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.1" = 1, "DML.4" = 1 }
says = "joins VDD to the output, but it is an NMOS"

[buffer_between_type_a]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.3" = 1 }
says = "footless Type-A gate at Y takes n2, which is high during precharge"

[inverter_between_type_a]
mode = "CLK:1"
scope = "cell"
status = 0

[footed_after_type_a]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.3" = 1 }
says = "evaluation glitch: footed Type-A gate at Y takes n1, which is high during precharge"

[headed_after_type_b]
mode = "CLKB:0"
scope = "cell"
status = 1
fires = { "DML.3" = 1 }
says = "evaluation glitch: headed Type-B gate at Y takes n1, which is low during precharge"

[footed_after_type_b]
mode = "CLK:1"
scope = "cell"
status = 0
says = "1 type_a_footed, 1 type_b_headless"

[wrong_clock_phase]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.4" = 1 }
says = "is on at the static level (CLK = 1)"

[headless_from_port]
mode = "CLKB:0"
scope = "block"
status = 1
fires = { "DML.3" = 1 }
says = "takes A, whose level during precharge is unknown (A is a port)"

[headless_from_port_in_a_cell]
netlist = "headless_from_port.cir"
mode = "CLKB:0"
scope = "cell"
status = 0
says = "requirement: headless Type-B gate at Y in $1 (invb) takes A, which must be high during precharge"

[headed_from_port]
mode = "CLKB:0"
scope = "block"
status = 0
says = "1 type_b_headed"

[cascade_across_instances]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.3" = 1 }
says = "footless Type-A gate at Y in $2 (inva) takes n1, which is high during precharge (n1 is the output of the footless Type-A gate at n1 in $1 (inva))"

[static_only]
mode = "none"
scope = "cell"
status = 0
says = "0 DML gates"

[tristate_inverter]
mode = "EN:1"
scope = "cell"
status = 0
says = "0 DML gates, 2 clock nets, 1 groups not classified"

[kit_nand2_on_clock]
mode = "CLK:1"
scope = "block"
status = 1
fires = { "DML.2" = 1, "DML.5" = 1 }
says = "$1 (sg13g2_nand2_1): 1 type_a_footed gates, the cell table states 0"

[kit_nand2_off_clock]
mode = "CLK:1"
scope = "block"
status = 0
says = "0 DML gates"

# The kit's NAND2 and NOR2 on data are no DML gates; dml_invb_hd and dml_inva_ft beside them are
# found with their header and footer
[kit_gates_beside_footed]
mode = "CLK:1"
scope = "block"
status = 0
says = "2 DML gates, 1 type_a_footed, 1 type_b_headed"

[count_exact]
cells = "cells.toml"
scope = "cell"
status = 0

[count_one_under]
cells = "cells.toml"
scope = "cell"
status = 1
fires = { "DML.5" = 1 }
says = "count_one_under: 1 type_a_footless gates, the cell table states 2"

[count_one_over]
cells = "cells.toml"
scope = "cell"
status = 1
fires = { "DML.5" = 1 }
says = "count_one_over: 2 type_a_footless gates, the cell table states 1"

[missing]
netlist = "no_such_netlist.cir"
mode = "CLK:1"
status = 2
says = "not found"

[garbled]
mode = "CLK:1"
status = 2
says = "cannot parse netlist"

[mode_port_absent]
netlist = "restore_at_limit.cir"
mode = "CLKX:1"
status = 2
says = "mode port CLKX is not a net of the top circuit"

[mode_unreadable]
netlist = "restore_at_limit.cir"
mode = "CLK"
status = 2
says = "mode must read NAME:0 or NAME:1"

[mode_not_given]
netlist = "restore_at_limit.cir"
status = 2
says = "restore_at_limit is not in the cell table"

# Cells used in static mode only, their mode pins tied to their static levels: each tied pin is
# a clock net that never leaves its level, so the gates are found and never precharge.
[mode_pin_tied]
mode = "none"
scope = "block"
status = 0
says = "2 DML gates, 1 type_a_footless, 1 type_b_headless, largest self-restore fraction 0.5000, 2 clock nets, 2 mode pins tied to a supply"

[mode_pin_tied_wrong]
mode = "none"
scope = "block"
status = 1
fires = { "DML.4" = 1 }
says = "is on at the static level ($2/CLKB = 1), so it fights the gate in static mode"

# Probe cases: transmission gates, pass devices, shared footers and headers, odd names

[tg_to_footed]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.3" = 1 }
says = "evaluation glitch: footed Type-A gate at Y takes N2, which is high during precharge"

[tg_after_gate]
mode = "CLK:1"
scope = "cell"
status = 0
says = "1 DML gates, 1 type_a_footless, largest self-restore fraction 0.5000"

[pass_device_on_output]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.2" = 1 }
says = "self-restore 0.5 um over evaluation 0.74 um = 0.6757"

[shared_footer_restore]
mode = "CLK:1"
scope = "block"
status = 1
fires = { "DML.2" = 1 }
says = "footed Type-A gate at Y2: self-restore 0.5 um over evaluation 0.74 um"

[shared_footer_cascade]
mode = "CLK:1"
scope = "block"
status = 1
fires = { "DML.3" = 2 }
says = "evaluation glitch: footed Type-A gate at Y1 takes N1, which is high during precharge"

[shared_header_cascade]
mode = "CLKB:0"
scope = "cell"
status = 1
fires = { "DML.3" = 1 }
says = "evaluation glitch: headed Type-B gate at Y1 takes N1, which is low during precharge"

[nand_tied_input]
mode = "CLK:1"
scope = "cell"
status = 0
says = "1 type_a_footless"

[instance_multiplier]
mode = "CLK:1"
status = 2
says = "a multiplier on a subcircuit instance is not read"

[precharge_on_restore_node]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.1" = 1 }
says = "sits on an internal node, not on the output Y"

[predischarge_on_restore_node]
mode = "CLKB:0"
scope = "cell"
status = 1
fires = { "DML.1" = 1 }
says = "sits on an internal node, not on the output Y"

[cell_output_mux]
mode = "CLK:1"
scope = "cell"
status = 0
says = "2 DML gates"

[slash_in_instance_names]
mode = "CLK:1"
scope = "cell"
status = 0
says = "1 DML gates"

[slash_in_instance_count]
mode = "CLK:1"
scope = "cell"
status = 0
says = "2 DML gates"

[device_name_collision]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.3" = 1 }
says = "footless Type-A gate at Y takes B, which is high during precharge"

[restore_below_grid]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.2" = 1 }
says = "self-restore 0.37004 um over evaluation 0.74 um"

[undefined_subcircuit]
mode = "CLK:1"
status = 2
says = "holds nothing; is it defined in the netlist?"

[floating_internal_input]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.3" = 1 }
says = "takes NC, whose level during precharge is unknown (NC has no driver in the netlist)"

[mode_port_supply]
netlist = "restore_at_limit.cir"
mode = "VDD:1"
status = 2
says = "mode port VDD is a supply"

[tg_on_ports_to_footed]
mode = "CLK:1"
scope = "cell"
status = 0
says = "2 DML gates, 1 type_a_footless, 1 type_a_footed"

[duplicate_device_names]
mode = "CLK:1"
scope = "block"
status = 1
fires = { "DML.3" = 1 }
says = "footless Type-A gate at Y takes A, whose level during precharge is unknown (A is a port)"

[device_names_in_two_cases]
mode = "CLK:1"
scope = "block"
status = 1
fires = { "DML.3" = 1 }
says = "footless Type-A gate at Y takes A, whose level during precharge is unknown (A is a port)"

# Known misses, listed in signoff/pending
[clock_as_data]
mode = "CLK:1"
scope = "cell"
status = 1
fires = { "DML.1" = 1 }
says = "joins the output to VSS"
miss = "miss:deck:clock_inside_network"

[tie_cell_mode_pin]
mode = "none"
scope = "block"
status = 0
says = "1 DML gates"
miss = "miss:deck:tie_cell_mode_pin"
