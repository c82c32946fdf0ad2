* dml_pdly2 at ${corner}: precharge from the DC point, then evaluation with the select going from S1 S0 = ${s1a}${s0a} to ${s1b}${s0b}, its 50 % point ${at} ns from CLK's, and A falling ${launch} ns after CLK's 50 % point
.lib ${models} ${section}
.temp ${temp}
.option method=gear reltol=1e-5 chgtol=1e-16
.include ${netlist}

.param vdd=${vdd} ramp=${ramp}n at=${at}n launch=${launch}n load=${load}p
.param t1=1n stop=2.6n

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd})
VA A 0 PWL(0 {vdd} {t1+launch} {vdd} {t1+launch+ramp} 0)
VS1 S1 0 PWL(0 {${s1a}*vdd} {t1+at} {${s1a}*vdd} {t1+at+ramp} {${s1b}*vdd})
VS0 S0 0 PWL(0 {${s0a}*vdd} {t1+at} {${s0a}*vdd} {t1+at+ramp} {${s0b}*vdd})
XDUT X A S0 S1 CLK VDD VSS dml_pdly2
CLOAD X 0 {load}

.tran 1p {stop} 0 1p
.meas tran evaluate TRIG v(A) VAL={vdd/2} FALL=1 TARG v(X) VAL={vdd/2} FALL=1
.end
