* Two dml_nor2a outputs selected by a transmission-gate mux in the block; both cells are built right
.SUBCKT dml_nor2a Y A B CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y B VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD A net1 VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 net1 B Y VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS dml_nor2a
.SUBCKT cell_output_mux A B C D S SB Z CLK VDD VSS
X$1 y1 A B CLK VDD VSS dml_nor2a
X$2 y2 C D CLK VDD VSS dml_nor2a
M$1 y1 SB m VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 y1 S m VDD sg13_lv_pmos L=0.13u W=1.12u
M$3 y2 S m VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 y2 SB m VDD sg13_lv_pmos L=0.13u W=1.12u
M$5 Z m VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 Z m VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS cell_output_mux
