* Footless Type-A NOR2 whose first self-restore PMOS is two fingers of 0.185 um: at the fraction
.SUBCKT restore_fingers_at_limit Y A B CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y B VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD A net1 VDD sg13_lv_pmos L=0.13u W=0.185u
M$4 net1 A VDD VDD sg13_lv_pmos L=0.13u W=0.185u
M$5 net1 B Y VDD sg13_lv_pmos L=0.13u W=0.37u
M$6 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS restore_fingers_at_limit
