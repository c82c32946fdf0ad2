* A block whose port A drives a headless Type-B inverter (design review R8)
.SUBCKT invb A Y CLKB VDD VSS
M$1 Y A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$2 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$3 Y CLKB VSS VSS sg13_lv_nmos L=0.13u W=0.56u
.ENDS invb
.SUBCKT headless_from_port A Y CLKB VDD VSS
X$1 A Y CLKB VDD VSS invb
.ENDS headless_from_port
