* dml_nand2b: Type-B headless DML NAND2, Y = !(A & B) in static mode (CLKB = 0)
.SUBCKT dml_nand2b Y A B CLKB VDD VSS
*.PININFO A:I B:I CLKB:I Y:O VDD:B VSS:B
* evaluation network, kit size
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* self-restore network, 1.12 um in all
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN1 Y B net1 VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
* predischarge
MN2 Y CLKB VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
.ENDS
