* Footless Type-A inverter, restore 0.37004 um over 0.74 um: 0.500054, just past the limit
.SUBCKT restore_below_grid A Y CLK VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.37004u
M$3 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS restore_below_grid
