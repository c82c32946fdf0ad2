* dml_inva_ft at ${corner}: a dynamic-mode cycle with A set ${setup} ns ahead of CLK, then one with A held low
.lib ${models} ${section}
.temp ${temp}
.option method=gear reltol=1e-5 chgtol=1e-16
.include ${netlist}

.param vdd=${vdd} ramp=${ramp}n setup=${setup}n load=${load}p
* 5 ns phases: precharge with A rising, evaluate, precharge with A back low, evaluate with A held, precharge
.param t1=5n t2=10n t3=15n t4=20n stop=25n

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {t3} 0 {t3+ramp} {vdd} {t4} {vdd} {t4+ramp} 0)
VA A 0 PWL(0 0 {t1-setup} 0 {t1-setup+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
XDUT Y A CLK VDD VSS dml_inva_ft
CLOAD Y 0 {load}

.tran 1p {stop} 0 1p

.meas tran evaluate TRIG v(CLK) VAL={vdd/2} RISE=1 TARG v(Y) VAL={vdd/2} FALL=1
.meas tran from_input TRIG v(A) VAL={vdd/2} RISE=1 TARG v(Y) VAL={vdd/2} FALL=1

* Y back within 10 % of VDD of its rail after CLK falls at t2
.meas tran clock_fall WHEN v(CLK)={vdd/2} FALL=1
.meas tran back_y WHEN v(Y)={0.9*vdd} RISE=LAST FROM={t2} TO={t3}
.end
