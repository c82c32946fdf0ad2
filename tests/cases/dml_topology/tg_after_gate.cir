* Footless Type-A inverter at the limit whose output passes an always-on transmission gate into a static inverter
.SUBCKT tg_after_gate A Z CLK VDD VSS
M$1 n1 A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 n1 A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$3 n1 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 n1 VDD n2 VSS sg13_lv_nmos L=0.13u W=0.74u
M$5 n1 VSS n2 VDD sg13_lv_pmos L=0.13u W=0.74u
M$6 Z n2 VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$7 Z n2 VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS tg_after_gate
