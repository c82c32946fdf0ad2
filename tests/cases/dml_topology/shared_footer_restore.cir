* Two footed Type-A inverters sharing one footer; the second has restore 0.5 um over 0.74 um
.SUBCKT shared_footer_restore A B Y1 Y2 CLK VDD VSS
M$1 f CLK VSS VSS sg13_lv_nmos L=0.13u W=1.48u
M$2 Y1 A f VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 Y1 A VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$4 Y1 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
M$5 Y2 B f VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 Y2 B VDD VDD sg13_lv_pmos L=0.13u W=0.5u
M$7 Y2 CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u
.ENDS shared_footer_restore
