* dml_line16's stages at ${corner}, dynamic mode: precharge, an evaluation with n0 falling ${launch} ns after
* CLK rises, then a precharge with n0 back high as CLK falls
.lib ${models} ${section}
.temp ${temp}
.option method=gear reltol=1e-4 chgtol=1e-16
.include ${invb_hd}
.include ${inva_ft}
.include ${nand2b}
.include ${nor2a}
.include ${dlyhold}
.include ${pdly2}
.include ${dly4}

.param vdd=${vdd} ramp=${ramp}n launch=${launch}n t1=1n t2=7n stop=12n
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
VCLKB CLKB 0 PWL(0 {vdd} {t1} {vdd} {t1+ramp} 0 {t2} 0 {t2+ramp} {vdd})
VA n0 0 PWL(0 {vdd} {t1+launch} {vdd} {t1+launch+ramp} 0 {t2} 0 {t2+ramp} {vdd})
* the line: dml_invb_hd, dml_inva_ft, dml_nand2b, dml_nor2a, dml_dlyhold, dml_pdly2 with S1 = S0 = 1, then sixteen
* dml_dly4, each loaded as the routed block loads it
X1 n1 n0 CLKB VDD VSS dml_invb_hd
X2 n2 n1 CLK VDD VSS dml_inva_ft
X3 n3 n2 n2 CLKB VDD VSS dml_nand2b
X4 n4 n3 n3 CLK VDD VSS dml_nor2a
X5 n5 n4 CLK VDD VSS dml_dlyhold
X6 n6 n5 VDD VDD CLK VDD VSS dml_pdly2
X7 n7 n6 CLK VDD VSS dml_dly4
X8 n8 n7 CLK VDD VSS dml_dly4
X9 n9 n8 CLK VDD VSS dml_dly4
X10 n10 n9 CLK VDD VSS dml_dly4
X11 n11 n10 CLK VDD VSS dml_dly4
X12 n12 n11 CLK VDD VSS dml_dly4
X13 n13 n12 CLK VDD VSS dml_dly4
X14 n14 n13 CLK VDD VSS dml_dly4
X15 n15 n14 CLK VDD VSS dml_dly4
X16 n16 n15 CLK VDD VSS dml_dly4
X17 n17 n16 CLK VDD VSS dml_dly4
X18 n18 n17 CLK VDD VSS dml_dly4
X19 n19 n18 CLK VDD VSS dml_dly4
X20 n20 n19 CLK VDD VSS dml_dly4
X21 n21 n20 CLK VDD VSS dml_dly4
X22 n22 n21 CLK VDD VSS dml_dly4
C1 n1 0 ${c1}p
C2 n2 0 ${c2}p
C3 n3 0 ${c3}p
C4 n4 0 ${c4}p
C5 n5 0 ${c5}p
C6 n6 0 ${c6}p
C7 n7 0 ${c7}p
C8 n8 0 ${c8}p
C9 n9 0 ${c9}p
C10 n10 0 ${c10}p
C11 n11 0 ${c11}p
C12 n12 0 ${c12}p
C13 n13 0 ${c13}p
C14 n14 0 ${c14}p
C15 n15 0 ${c15}p
C16 n16 0 ${c16}p
C17 n17 0 ${c17}p
C18 n18 0 ${c18}p
C19 n19 0 ${c19}p
C20 n20 0 ${c20}p
C21 n21 0 ${c21}p
C22 n22 0 ${c22}p

.tran 2p {stop} 0 2p
.meas tran evaluate TRIG v(n0) VAL={vdd/2} FALL=1 TARG v(n22) VAL={vdd/2} FALL=1
.meas tran clock_fall WHEN v(CLK)={vdd/2} FALL=1
* the last two stage outputs back within 10 % of VDD of their precharge level, high
.meas tran back_n21 WHEN v(n21)={0.9*vdd} RISE=LAST
.meas tran back_n22 WHEN v(n22)={0.9*vdd} RISE=LAST
.end
