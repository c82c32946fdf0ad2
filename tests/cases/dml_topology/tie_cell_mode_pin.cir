* A block that uses dml_nor2a in static mode, its CLK held high by the kit's tie cell
.SUBCKT sg13g2_tiehi L_HI VDD VSS
M$1 net3 net2 VSS VSS sg13_lv_nmos L=0.13u W=0.795u
M$2 net1 net1 VSS VSS sg13_lv_nmos L=0.13u W=0.3u
M$3 L_HI net3 VDD VDD sg13_lv_pmos L=0.13u W=1.155u
M$4 net2 net1 VDD VDD sg13_lv_pmos L=0.13u W=0.66u
.ENDS sg13g2_tiehi
.SUBCKT dml_nor2a Y A B CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y B VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD A net1 VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 net1 B Y VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS dml_nor2a
.SUBCKT tie_cell_mode_pin A B Y VDD VSS
X$1 hi VDD VSS sg13g2_tiehi
X$2 Y A B hi VDD VSS dml_nor2a
.ENDS tie_cell_mode_pin
