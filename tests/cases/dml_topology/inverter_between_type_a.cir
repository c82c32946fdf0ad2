* Footless Type-A inverter, a static inverter, footless Type-A inverter: n2 is low during precharge
.SUBCKT inverter_between_type_a A Y CLK VDD VSS
M$1 n1 A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 n1 A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$3 n1 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 n2 n1 VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$5 n2 n1 VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$6 Y n2 VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$7 Y n2 VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$8 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS inverter_between_type_a
