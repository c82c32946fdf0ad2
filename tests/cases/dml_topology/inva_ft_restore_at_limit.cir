* dml_inva_ft as drawn: self-restore 0.37 um over evaluation 0.74 um; the two-finger footer counts on neither side
.SUBCKT inva_ft_restore_at_limit Y A CLK VDD VSS
M$1 VSS CLK foot VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 foot CLK VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 foot A Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 VDD CLK Y VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS inva_ft_restore_at_limit
