* Footless Type-A inverter, transmission gate enabled by ports EN/ENB, footed Type-A inverter
.SUBCKT tg_on_ports_to_footed A EN ENB Y CLK VDD VSS
M$1 n1 A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 n1 A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$3 n1 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 n1 EN n2 VSS sg13_lv_nmos L=0.13u W=0.74u
M$5 n1 ENB n2 VDD sg13_lv_pmos L=0.13u W=0.74u
M$6 Y n2 f VSS sg13_lv_nmos L=0.13u W=0.74u
M$7 f CLK VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$8 Y n2 VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$9 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS tg_on_ports_to_footed
