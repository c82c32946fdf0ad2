* Two instances of a footless Type-A inverter cell, the second fed by the first
.SUBCKT inva A Y CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$3 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS inva
.SUBCKT cascade_across_instances A Y CLK VDD VSS
X$1 A n1 CLK VDD VSS inva
X$2 n1 Y CLK VDD VSS inva
.ENDS cascade_across_instances
