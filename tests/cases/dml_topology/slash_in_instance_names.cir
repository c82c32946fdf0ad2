* A footless Type-A inverter built from two half cells whose instance names hold a slash
.SUBCKT halfa A Y CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS halfa
.SUBCKT halfb A Y CLK VDD VSS
M$3 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS halfb
.SUBCKT slash_in_instance_names A Y CLK VDD VSS
Xu/a A Y CLK VDD VSS halfa
Xu/b A Y CLK VDD VSS halfb
.ENDS slash_in_instance_names
