* One footless Type-A inverter; the case table states one
.SUBCKT count_exact A Y CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$3 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS count_exact
