* Footless Type-A NOR2 whose second input is the inverted clock: that NMOS is on during precharge and fights the precharge PMOS
.SUBCKT clock_as_data A Y CLK VDD VSS
M$1 ckb CLK VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 ckb CLK VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$3 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 Y ckb VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$5 VDD A net1 VDD sg13_lv_pmos L=0.13u W=0.37u
M$6 net1 ckb Y VDD sg13_lv_pmos L=0.13u W=0.37u
M$7 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS clock_as_data
