* dml_inva_ft: Type-A footed DML inverter, Y = !A in static mode (CLK = 1)
* The footer is two fingers of the evaluation device's width (doc/design.rst, "Footer and header").
.SUBCKT dml_inva_ft Y A CLK VDD VSS
*.PININFO A:I CLK:I Y:O VDD:B VSS:B
* footer, two fingers from foot to VSS
MN0 foot CLK VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
* evaluation network, kit size
MN1 Y A foot VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* precharge
MP0 Y CLK VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
* self-restore network, 0.37 um
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
.ENDS
