* dml_pdly2: programmable DML delay, X = A in static mode (CLK = 1), delay of S+1 stage pairs, S = 2 S1 + S0
* A chain of four pairs, each a Type-B headless inverter and a Type-A footless inverter, taps t1 to t4
* after each pair. The evaluation devices keep the kit's inverter sizes and each self-restore device is
* half as wide, as in dml_dly4. A static mux picks the tap: two levels of paired tri-state inverters at
* sg13g2_mux4_1's sizes, each with its data input next to the output, then an inverter. A Type-A footed
* inverter, as dml_inva_ft, restores the tap onto X, so X is a Type-A output in every select state.
* A static inverter makes CLKB from CLK for the Type-B stages.
* The Type-A pull-downs and the m inverter's PMOS are drawn as two fingers each (ng=2).
.SUBCKT dml_pdly2 X A S0 S1 CLK VDD VSS
*.PININFO A:I S0:I S1:I CLK:I X:O VDD:B VSS:B
* CLKB for the four Type-B stages
MN0 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* pair 1: Type-B headless inverter A to b1, Type-A footless inverter b1 to t1
MP1 b1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MN1 b1 A VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN2 b1 CLKB VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN3 t1 b1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MP2 t1 b1 VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP3 t1 CLK VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
* pair 2: t1 to b2 to t2
MP4 b2 t1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MN4 b2 t1 VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN5 b2 CLKB VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN6 t2 b2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MP5 t2 b2 VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP6 t2 CLK VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
* pair 3: t2 to b3 to t3
MP7 b3 t2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MN7 b3 t2 VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN8 b3 CLKB VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN9 t3 b3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MP8 t3 b3 VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP9 t3 CLK VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
* pair 4: t3 to b4 to t4
MP10 b4 t3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MN10 b4 t3 VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN11 b4 CLKB VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN12 t4 b4 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MP11 t4 b4 VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP12 t4 CLK VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
* select inverters
MN13 S0B S0 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP13 S0B S0 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN14 S1B S1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP14 S1B S1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* first mux level, u01 = !(S0 ? t2 : t1), two tri-state inverters with the taps next to u01
MN15 u01 t1 x1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN16 x1 S0B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN17 u01 t2 x2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN18 x2 S0 VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP15 u01 t1 y1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP16 y1 S0 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP17 u01 t2 y2 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP18 y2 S0B VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
* first mux level, u23 = !(S0 ? t4 : t3)
MN19 u23 t3 x3 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN20 x3 S0B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN21 u23 t4 x4 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN22 x4 S0 VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP19 u23 t3 y3 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP20 y3 S0 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP21 u23 t4 y4 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP22 y4 S0B VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
* second mux level, v = !(S1 ? u23 : u01), the chosen tap
MN23 v u01 x5 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN24 x5 S1B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN25 v u23 x6 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN26 x6 S1 VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP23 v u01 y5 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP24 y5 S1 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP25 v u23 y6 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP26 y6 S1B VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
* m = !v
MN27 m v VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP27 m v VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
* output stage, Type-A footed inverter m to X, as dml_inva_ft
MN28 foot CLK VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MN29 X m foot VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP28 X CLK VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP29 X m VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
.ENDS
