* dml_dlyhold: two-stage DML hold-fix delay cell, X = A in static mode (CLK = 1)
* Stages in order: Type-B headless inverter, Type-A footless inverter. Every self-restore
* device and both clocked devices have the kit's minimum width, 0.15 um. The evaluation
* devices are 0.30 um wide, twice the self-restore width, and the Type-B stage's evaluation
* PMOS is lengthened to set the cell's faster edge (doc/design.rst, "Hold-fix cell").
* A static inverter makes CLKB from CLK for the Type-B stage. The Type-A evaluation NMOS is
* drawn as two fingers of 0.15 um (ng=2), so that the NMOS strip holds equal fingers.
.SUBCKT dml_dlyhold X A CLK VDD VSS
*.PININFO A:I CLK:I X:O VDD:B VSS:B
* CLKB for the Type-B stage
MN0 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP0 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
* stage 1, Type-B headless inverter (A) to n1
* evaluation network, lengthened
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=340.00n ng=1
* self-restore network, minimum width
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
* predischarge
MN2 n1 CLKB VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
* stage 2, Type-A footless inverter (n1) to X
* evaluation network
MN3 X n1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=2
* self-restore network, minimum width
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
* precharge
MP3 X CLK VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
.ENDS
