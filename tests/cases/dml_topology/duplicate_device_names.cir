* Footless Type-A inverter in which the precharge PMOS and the evaluation NMOS carry the same name
.SUBCKT duplicate_device_names A Y CLK VDD VSS
M1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M1 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS duplicate_device_names
