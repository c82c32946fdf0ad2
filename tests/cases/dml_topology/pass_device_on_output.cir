* Footless Type-A inverter with restore 0.5 um over 0.74 um (0.676), plus an NMOS pass device on its output
.SUBCKT pass_device_on_output A S B CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.5u
M$3 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 Y S B VSS sg13_lv_nmos L=0.13u W=0.74u
.ENDS pass_device_on_output
