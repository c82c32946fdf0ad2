* inva is instanced but never defined; its output n1 drives a footless Type-A inverter at the top
.SUBCKT undefined_subcircuit A Y CLK VDD VSS
X$1 A n1 CLK VDD VSS inva
M$4 Y n1 VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$5 Y n1 VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$6 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS undefined_subcircuit
