* Footless Type-A NAND2 whose precharge PMOS sits on the node between the evaluation NMOS
.SUBCKT precharge_internal Y A B CLK VDD VSS
M$1 Y A m VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 m B VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 Y B VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 m CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS precharge_internal
