* dml_dly4 at ${corner}: arc A to X with A driven by sg13g2_buf_1, CLK high
.lib ${models} ${section}
.temp ${temp}
.option method=gear reltol=1e-5
.include ${stdcells}
.include ${netlist}

.param vdd=${vdd} slew=${slew}n load=${load}p side=${side}p
.param ramp={slew*100/(${upper}-${lower})}
.param low={vdd*${lower}/100} middle={vdd*${delay}/100} high={vdd*${upper}/100}
* IN rises at 1 ns (X rises) and falls at 11 ns (X falls)
.param up=1n down=11n stop=21n

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VIN IN 0 PWL(0 0 {up} 0 {up+ramp} {vdd} {down} {vdd} {down+ramp} 0)
XBUF A IN VDD VSS sg13g2_buf_1
* buf_1 alone gives A edges under 30 ps. The side load slows them to near the reference slew.
CSIDE A 0 {side}
XDUT X A VDD VDD VSS dml_dly4
CLOAD X 0 {load}

* With a 2 ps maximum step the ss run aborts at the stop time (timestep too small on VIN),
* so the step is 1 ps.
.tran 1p {stop} 0 1p

* Slew and delay at A as it arrives from the buffer
.meas tran slew_rise TRIG v(A) VAL={low} RISE=1 TARG v(A) VAL={high} RISE=1
.meas tran delay_rise TRIG v(A) VAL={middle} RISE=1 TARG v(X) VAL={middle} RISE=1
.meas tran slew_fall TRIG v(A) VAL={high} FALL=1 TARG v(A) VAL={low} FALL=1
.meas tran delay_fall TRIG v(A) VAL={middle} FALL=1 TARG v(X) VAL={middle} FALL=1

* Each edge has settled before the next input moves
.meas tran a_high FIND v(A) AT={down}
.meas tran x_high FIND v(X) AT={down}
.meas tran a_low FIND v(A) AT={stop-1n}
.meas tran x_low FIND v(X) AT={stop-1n}
.end
