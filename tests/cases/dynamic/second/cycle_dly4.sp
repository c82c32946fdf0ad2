* dml_dly4 at ${corner}: a dynamic-mode cycle with A switched, then one with A held
.lib ${models} ${section}
.temp ${temp}
.option method=gear reltol=1e-5 chgtol=1e-16
.include ${netlist}

.param vdd=${vdd} ramp=${ramp}n launch=${launch}n load=${load}p
* 5 ns phases: precharge, evaluate with A falling, precharge with A back high, evaluate with A held, precharge
.param t1=5n t2=10n t3=15n t4=20n stop=25n

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {t3} 0 {t3+ramp} {vdd} {t4} {vdd} {t4+ramp} 0)
VA A 0 PWL(0 {vdd} {t1+launch} {vdd} {t1+launch+ramp} 0 {t2} 0 {t2+ramp} {vdd})
XDUT X A CLK VDD VSS dml_dly4
CLOAD X 0 {load}

.tran 1p {stop} 0 1p

.meas tran evaluate TRIG v(A) VAL={vdd/2} FALL=1 TARG v(X) VAL={vdd/2} FALL=1

* each stage back within 10 % of its precharge rail after CLK falls at t2
.meas tran clock_fall WHEN v(CLK)={vdd/2} FALL=1
.meas tran back_n1 WHEN v(XDUT.n1)={0.1*vdd} FALL=LAST
.meas tran back_n2 WHEN v(XDUT.n2)={0.9*vdd} RISE=LAST
.meas tran back_n3 WHEN v(XDUT.n3)={0.1*vdd} FALL=LAST
.meas tran back_x WHEN v(X)={0.9*vdd} RISE=LAST

* charge from each source: VDD over each cycle, CLK and A on their rising edges
.meas tran q_vdd_switched INTEG i(VVDD) FROM={t1} TO={t3}
.meas tran q_clk_switched INTEG i(VCLK) FROM={t1} TO={t2}
.meas tran q_a_switched INTEG i(VA) FROM={t2} TO={t3}
.meas tran q_vdd_held INTEG i(VVDD) FROM={t3} TO={stop}
.meas tran q_clk_held INTEG i(VCLK) FROM={t3} TO={t4}
.end
