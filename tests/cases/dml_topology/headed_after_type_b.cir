* Headless Type-B inverter into a headed Type-B inverter, the mirror of case 1
.SUBCKT headed_after_type_b A Y CLKB VDD VSS
M$1 n1 A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$2 n1 A VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$3 n1 CLKB VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$4 h CLKB VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$5 Y n1 h VDD sg13_lv_pmos L=0.13u W=1.12u
M$6 Y n1 VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$7 Y CLKB VSS VSS sg13_lv_nmos L=0.13u W=0.56u
.ENDS headed_after_type_b
