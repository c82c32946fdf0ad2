* dml_nor2a: Type-A footless DML NOR2, Y = !(A | B) in static mode (CLK = 1)
.SUBCKT dml_nor2a Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
* evaluation network, kit size
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* self-restore network, 0.74 um in all
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP1 Y B net1 VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
* precharge
MP2 Y CLK VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
.ENDS
