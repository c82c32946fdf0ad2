* A block whose port A drives a headed Type-B inverter, as dml_line16's entry will
.SUBCKT invb_hd A Y CLKB VDD VSS
M$1 h CLKB VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$2 Y A h VDD sg13_lv_pmos L=0.13u W=1.12u
M$3 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.56u
M$4 Y CLKB VSS VSS sg13_lv_nmos L=0.13u W=0.56u
.ENDS invb_hd
.SUBCKT headed_from_port A Y CLKB VDD VSS
X$1 A Y CLKB VDD VSS invb_hd
.ENDS headed_from_port
