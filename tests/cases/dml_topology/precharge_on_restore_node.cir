* Footless Type-A NOR2 whose clocked PMOS is drawn on the node inside the self-restore stack, not on Y
.SUBCKT precharge_on_restore_node Y A B CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y B VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD A net1 VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 net1 B Y VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 net1 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS precharge_on_restore_node
