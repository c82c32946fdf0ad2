* dml_nand2b with CLKB tied to VDD, away from its static level: its predischarge NMOS fights the
* gate in static mode (second review, case 3)
.SUBCKT dml_nor2a Y A B CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y B VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD A net1 VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 net1 B Y VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS dml_nor2a
.SUBCKT dml_nand2b Y A B CLKB VDD VSS
M$1 Y A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$2 Y B VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$3 VSS A net1 VSS sg13_lv_nmos L=0.13u W=0.56u
M$4 net1 B Y VSS sg13_lv_nmos L=0.13u W=0.56u
M$5 Y CLKB VSS VSS sg13_lv_nmos L=0.13u W=0.56u
.ENDS dml_nand2b
.SUBCKT mode_pin_tied_wrong A B Y VDD VSS
X$1 N A B VDD VDD VSS dml_nor2a
X$2 Y N N VDD VDD VSS dml_nand2b
.ENDS mode_pin_tied_wrong
