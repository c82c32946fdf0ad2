* A block with sg13g2_nand2_1 and sg13g2_nor2_1 on data, beside dml_invb_hd and dml_inva_ft on the clocks
.SUBCKT sg13g2_nand2_1 Y A B VDD VSS
M$1 VSS B m VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 m A Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD B Y VDD sg13_lv_pmos L=0.13u W=1.12u
M$4 Y A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS sg13g2_nand2_1
.SUBCKT sg13g2_nor2_1 Y A B VDD VSS
M$1 VSS A Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y B VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD A m VDD sg13_lv_pmos L=0.13u W=1.12u
M$4 m B Y VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS sg13g2_nor2_1
.SUBCKT sg13g2_inv_1 Y A VDD VSS
M$1 VSS A Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 VDD A Y VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS sg13g2_inv_1
.SUBCKT dml_invb_hd Y A CLKB VDD VSS
M$1 VDD CLKB head VDD sg13_lv_pmos L=0.13u W=1.12u
M$2 head CLKB VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$3 head A Y VDD sg13_lv_pmos L=0.13u W=1.12u
M$4 VSS CLKB Y VSS sg13_lv_nmos L=0.13u W=0.56u
M$5 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.56u
.ENDS dml_invb_hd
.SUBCKT dml_inva_ft Y A CLK VDD VSS
M$1 VSS CLK foot VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 foot CLK VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 foot A Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 VDD CLK Y VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS dml_inva_ft
.SUBCKT kit_gates_beside_footed A B Y Z CLK VDD VSS
X$1 clkb CLK VDD VSS sg13g2_inv_1
X$2 n1 A clkb VDD VSS dml_invb_hd
X$3 n2 n1 CLK VDD VSS dml_inva_ft
X$4 n3 A B VDD VSS sg13g2_nand2_1
X$5 Y n3 B VDD VSS sg13g2_nor2_1
X$6 Z n2 Y VDD VSS sg13g2_nand2_1
.ENDS kit_gates_beside_footed
