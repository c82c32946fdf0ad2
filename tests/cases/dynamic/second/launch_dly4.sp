* dml_dly4 at ${corner}: precharge, then evaluation with A falling ${launch} ns after CLK's 50 % point
.lib ${models} ${section}
.temp ${temp}
.option method=gear reltol=1e-5 chgtol=1e-16
.include ${netlist}

.param vdd=${vdd} ramp=${ramp}n launch=${launch}n load=${load}p
.param t1=5n stop=10n

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd})
VA A 0 PWL(0 {vdd} {t1+launch} {vdd} {t1+launch+ramp} 0)
XDUT X A CLK VDD VSS dml_dly4
CLOAD X 0 {load}

.tran 1p {stop} 0 1p
.meas tran q_vdd INTEG i(VVDD) FROM=0 TO={stop}
.end
