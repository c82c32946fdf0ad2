* Headless Type-B NAND2 whose clocked NMOS is drawn on the node inside the self-restore NMOS stack, not on Y
.SUBCKT predischarge_on_restore_node Y A B CLKB VDD VSS
M$1 Y A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$2 Y B VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$3 VSS A net1 VSS sg13_lv_nmos L=0.13u W=0.56u
M$4 net1 B Y VSS sg13_lv_nmos L=0.13u W=0.56u
M$5 net1 CLKB VSS VSS sg13_lv_nmos L=0.13u W=0.56u
.ENDS predischarge_on_restore_node
