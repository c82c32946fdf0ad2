* Headless Type-B inverter into two headed Type-B inverters that share one header
.SUBCKT shared_header_cascade A B Y1 Y2 CLKB VDD VSS
M$1 n1 A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$2 n1 A VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$3 n1 CLKB VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$11 h CLKB VDD VDD sg13_lv_pmos L=0.13u W=2.24u
M$12 Y1 n1 h VDD sg13_lv_pmos L=0.13u W=1.12u
M$13 Y1 n1 VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$14 Y1 CLKB VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$15 Y2 B h VDD sg13_lv_pmos L=0.13u W=1.12u
M$16 Y2 B VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$17 Y2 CLKB VSS VSS sg13_lv_nmos L=0.13u W=0.56u
.ENDS shared_header_cascade
