* Footless Type-A NOR2 cell whose second input is a floating internal net, not a port
.SUBCKT floating_internal_input Y A CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y nc VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD A net1 VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 net1 nc Y VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS floating_internal_input
