* Headless Type-B inverter whose predischarge NMOS takes CLK itself instead of CLKB from the inverter
.SUBCKT wrong_clock_phase A Y CLK VDD VSS
M$1 CLKB CLK VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 CLKB CLK VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 Y A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$4 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$5 Y CLK VSS VSS sg13_lv_nmos L=0.13u W=0.56u
.ENDS wrong_clock_phase
