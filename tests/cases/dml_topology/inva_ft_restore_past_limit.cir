* dml_inva_ft with its self-restore PMOS 5 nm wider: 0.375 um over 0.74 um
.SUBCKT inva_ft_restore_past_limit Y A CLK VDD VSS
M$1 VSS CLK foot VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 foot CLK VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 foot A Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 VDD CLK Y VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.375u
.ENDS inva_ft_restore_past_limit
