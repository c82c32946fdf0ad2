* Footless Type-A NOR2: one NMOS and the precharge PMOS in instance $1, the second NMOS and the restore at top.
* The top NMOS is named $1/$3, the flat name of the precharge PMOS; its input B is the output of a footless Type-A inverter
.SUBCKT half A Y CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS half
.SUBCKT device_name_collision A C Y CLK VDD VSS
M$11 B C VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$12 B C VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$13 B CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
X$1 A Y CLK VDD VSS half
M$1/$3 Y B VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 VDD A net1 VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 net1 B Y VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS device_name_collision
