* dml_invb_hd: Type-B headed DML inverter, Y = !A in static mode (CLKB = 0)
* The header is two fingers of the evaluation device's width (doc/design.rst, "Footer and header").
.SUBCKT dml_invb_hd Y A CLKB VDD VSS
*.PININFO A:I CLKB:I Y:O VDD:B VSS:B
* header, two fingers from VDD to head
MP0 head CLKB VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
* evaluation network, kit size
MP1 Y A head VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* predischarge
MN0 Y CLKB VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
* self-restore network, 0.56 um
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
.ENDS
