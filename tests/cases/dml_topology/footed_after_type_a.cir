* Footless Type-A inverter into a footed Type-A inverter (second review, case 1)
.SUBCKT footed_after_type_a A Y CLK VDD VSS
M$1 n1 A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 n1 A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$3 n1 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 Y n1 f VSS sg13_lv_nmos L=0.13u W=0.74u
M$5 f CLK VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 Y n1 VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$7 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS footed_after_type_a
