* Instance 1 of dml_nor2a and a second dml_nor2a named 1/2: each holds one gate
.SUBCKT dml_nor2a Y A B CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y B VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 VDD A net1 VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 net1 B Y VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS dml_nor2a
.SUBCKT slash_in_instance_count A B C Y1 Y2 CLK VDD VSS
X1 Y1 A B CLK VDD VSS dml_nor2a
X1/2 Y2 A C CLK VDD VSS dml_nor2a
.ENDS slash_in_instance_count
