* sg13g2_nand2_1 as the kit draws it, with its B input on the block's clock: a footed Type-A inverter
.SUBCKT sg13g2_nand2_1 Y A B VDD VSS
M$1 VSS B m VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 m A Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD B Y VDD sg13_lv_pmos L=0.13u W=1.12u
M$4 Y A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS sg13g2_nand2_1
.SUBCKT kit_nand2_on_clock A Y CLK VDD VSS
X$1 Y A CLK VDD VSS sg13g2_nand2_1
.ENDS kit_nand2_on_clock
