* Footless Type-A inverter into two footed Type-A inverters that share one footer
.SUBCKT shared_footer_cascade A B Y1 Y2 CLK VDD VSS
M$1 n1 A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 n1 A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$3 n1 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$11 f CLK VSS VSS sg13_lv_nmos L=0.13u W=1.48u
M$12 Y1 n1 f VSS sg13_lv_nmos L=0.13u W=0.74u
M$13 Y1 n1 VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$14 Y1 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$15 Y2 B f VSS sg13_lv_nmos L=0.13u W=0.74u
M$16 Y2 B VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$17 Y2 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS shared_footer_cascade
