* sg13g2_nand2_1 in a block whose clock does not reach it: static, and no DML gate
.SUBCKT sg13g2_nand2_1 Y A B VDD VSS
M$1 VSS B m VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 m A Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD B Y VDD sg13_lv_pmos L=0.13u W=1.12u
M$4 Y A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS sg13g2_nand2_1
.SUBCKT kit_nand2_off_clock A B Y CLK VDD VSS
X$1 Y A B VDD VSS sg13g2_nand2_1
M$1 Z CLK VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 Z CLK VDD VDD sg13_lv_pmos L=0.13u W=0.64u
.ENDS kit_nand2_off_clock
