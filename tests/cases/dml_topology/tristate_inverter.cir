* Tri-state inverter with its enable as the mode port: the clocked devices sit inside the stacks
.SUBCKT tristate_inverter A Y EN VDD VSS
M$1 ENB EN VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 ENB EN VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 x A VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$4 Y ENB x VDD sg13_lv_pmos L=0.13u W=1.12u
M$5 Y EN z VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 z A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
.ENDS tristate_inverter
