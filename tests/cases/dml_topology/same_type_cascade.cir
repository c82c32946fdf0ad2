* Two footless Type-A inverters in series: n1 is high during precharge
.SUBCKT same_type_cascade A Y CLK VDD VSS
M$1 n1 A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 n1 A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$3 n1 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 Y n1 VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$5 Y n1 VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$6 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS same_type_cascade
