* Footless Type-A inverter precharged through an NMOS from VDD
.SUBCKT precharge_wrong_kind A Y CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$3 Y CLK VDD VSS sg13_lv_nmos L=0.13u W=0.37u
.ENDS precharge_wrong_kind
