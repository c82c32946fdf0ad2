* dml_inva_ft at ${corner}: A low through precharge, rising ${launch} ns after CLK rises
.lib ${models} ${section}
.temp ${temp}
.option method=gear reltol=1e-5 chgtol=1e-16
.include ${netlist}

.param vdd=${vdd} ramp=${ramp}n launch=${launch}n load=${load}p
.param t1=5n stop=10n

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd})
VA A 0 PWL(0 0 {t1+launch} 0 {t1+launch+ramp} {vdd})
XDUT Y A CLK VDD VSS dml_inva_ft
CLOAD Y 0 {load}

.tran 1p {stop} 0 1p

.meas tran late TRIG v(A) VAL={vdd/2} RISE=1 TARG v(Y) VAL={vdd/2} FALL=1
.end
