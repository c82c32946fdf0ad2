* dml_nor2a at ${corner}: output slews of both arcs at two loads, CLK high
.lib ${models} ${section}
.temp ${temp}
.option method=gear reltol=1e-5
.include ${netlist}

.param vdd=${vdd} slew=${slew}n found=${found}p past=${past}p
.param ramp={slew/0.6} low={0.2*vdd} high={0.8*vdd}
* Each phase leaves the slower edge room to settle. Through the series PMOS at ss its time
* constant is about 27 ns per pF of load, so 400 ns per pF is some fifteen of them.
.param phase={10n+ramp+4e5*past}
* A rises in the first phase and falls in the second with B low, then B does the same with A low
.param a_up=1n a_down={1n+phase} b_up={1n+2*phase} b_down={1n+3*phase} stop={1n+4*phase}
VA A 0 PWL(0 0 {a_up} 0 {a_up+ramp} {vdd} {a_down} {vdd} {a_down+ramp} 0)
VB B 0 PWL(0 0 {b_up} 0 {b_up+ramp} {vdd} {b_down} {vdd} {b_down+ramp} 0)
VCLK CLK 0 {vdd}
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* Two copies driven alike: one at the found load and one a step past it
CFOUND YF 0 {found}
XFOUND YF A B CLK VDD VSS dml_nor2a
CPAST YP 0 {past}
XPAST YP A B CLK VDD VSS dml_nor2a

.tran 1p {stop} 0 10p

.meas tran found_a_fall TRIG v(YF) VAL={high} TD={a_up} FALL=1 TARG v(YF) VAL={low} TD={a_up} FALL=1
.meas tran found_a_rise TRIG v(YF) VAL={low} TD={a_down} RISE=1 TARG v(YF) VAL={high} TD={a_down} RISE=1
.meas tran found_b_fall TRIG v(YF) VAL={high} TD={b_up} FALL=1 TARG v(YF) VAL={low} TD={b_up} FALL=1
.meas tran found_b_rise TRIG v(YF) VAL={low} TD={b_down} RISE=1 TARG v(YF) VAL={high} TD={b_down} RISE=1
.meas tran past_a_fall TRIG v(YP) VAL={high} TD={a_up} FALL=1 TARG v(YP) VAL={low} TD={a_up} FALL=1
.meas tran past_a_rise TRIG v(YP) VAL={low} TD={a_down} RISE=1 TARG v(YP) VAL={high} TD={a_down} RISE=1
.meas tran past_b_fall TRIG v(YP) VAL={high} TD={b_up} FALL=1 TARG v(YP) VAL={low} TD={b_up} FALL=1
.meas tran past_b_rise TRIG v(YP) VAL={low} TD={b_down} RISE=1 TARG v(YP) VAL={high} TD={b_down} RISE=1

* Each edge has settled before the next input moves
.meas tran found_end_a_fall FIND v(YF) AT={a_down}
.meas tran found_end_a_rise FIND v(YF) AT={b_up}
.meas tran found_end_b_fall FIND v(YF) AT={b_down}
.meas tran found_end_b_rise FIND v(YF) AT={stop}
.meas tran past_end_a_fall FIND v(YP) AT={a_down}
.meas tran past_end_a_rise FIND v(YP) AT={b_up}
.meas tran past_end_b_fall FIND v(YP) AT={b_down}
.meas tran past_end_b_rise FIND v(YP) AT={stop}
.end
