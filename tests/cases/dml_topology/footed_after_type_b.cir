* Headless Type-B inverter into a footed Type-A inverter: the rule's own cascade, silent
.SUBCKT footed_after_type_b A Y CLK VDD VSS
M$1 CLKB CLK VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 CLKB CLK VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 n1 A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$4 n1 A VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$5 n1 CLKB VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$6 Y n1 f VSS sg13_lv_nmos L=0.13u W=0.74u
M$7 f CLK VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$8 Y n1 VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$9 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS footed_after_type_b
