* Two footless Type-A inverters in parallel; the case table states one
.SUBCKT count_one_over A Y Y2 CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$3 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 Y2 A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$5 Y2 A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$6 Y2 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS count_one_over
