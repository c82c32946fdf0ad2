* A static NAND2 and an inverter, laid out as the kit's cells are
.SUBCKT static_only A B Y VDD VSS
M$1 VSS B m VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 m A n1 VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD B n1 VDD sg13_lv_pmos L=0.13u W=1.12u
M$4 n1 A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$5 Y n1 VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 Y n1 VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS static_only
