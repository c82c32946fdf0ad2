* dml_dly4: four-stage DML delay cell, X = A in static mode (CLK = 1)
* Stages in order: Type-B headless NAND2, Type-A footless NOR2, Type-B headless NAND2,
* Type-A footless NOR2, each with its two inputs tied. The evaluation networks keep the
* kit's CMOS size and each self-restore network is half the width of its evaluation
* network, as in dml_nand2b and dml_nor2a. A static inverter makes CLKB from CLK.
* The Type-B pull-up devices are drawn as two fingers each (ng=2).
.SUBCKT dml_dly4 X A CLK VDD VSS
*.PININFO A:I CLK:I X:O VDD:B VSS:B
* CLKB for the two Type-B stages
MN0 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* stage 1, Type-B headless NAND2 (A, A) to n1
* evaluation network, kit size
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MP2 n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
* self-restore network, 1.12 um in all
MN1 s1 A VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN2 n1 A s1 VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
* predischarge
MN3 n1 CLKB VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
* stage 2, Type-A footless NOR2 (n1, n1) to n2
* evaluation network, kit size
MN4 n2 n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n2 n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* self-restore network, 0.74 um in all
MP3 s2 n1 VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP4 n2 n1 s2 VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
* precharge
MP5 n2 CLK VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
* stage 3, Type-B headless NAND2 (n2, n2) to n3
MP6 n3 n2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MP7 n3 n2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MN6 s3 n2 VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN7 n3 n2 s3 VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN8 n3 CLKB VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
* stage 4, Type-A footless NOR2 (n3, n3) to X
MN9 X n3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 X n3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 s4 n3 VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP9 X n3 s4 VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP10 X CLK VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
.ENDS
