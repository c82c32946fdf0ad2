* Footless Type-A NAND2 with its second input tied to VDD (used as an inverter on A), restore at the limit
.SUBCKT nand_tied_input A Y CLK VDD VSS
M$1 Y A m VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 m VDD VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 Y VDD VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS nand_tied_input
