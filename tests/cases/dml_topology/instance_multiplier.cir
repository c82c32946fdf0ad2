* Footless Type-A NOR2 whose self-restore stack sits in a subcircuit instanced with M=2: restore 1.48 um over 1.48 um
.SUBCKT rstack A B Y VDD
M$1 VDD A net1 VDD sg13_lv_pmos L=0.13u W=0.37u
M$2 net1 B Y VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS rstack
.SUBCKT instance_multiplier Y A B CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y B VSS VSS sg13_lv_nmos L=0.13u W=0.74u
X$1 A B Y VDD rstack M=2
M$5 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS instance_multiplier
