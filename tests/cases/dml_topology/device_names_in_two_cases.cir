* Footless Type-A inverter; the precharge PMOS is m1, the evaluation NMOS M1
.SUBCKT device_names_in_two_cases A Y CLK VDD VSS
M1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
m1 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS device_names_in_two_cases
