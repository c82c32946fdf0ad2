* dml_pdly2's taps and X in state 11, extracted, tt: where the uneven last step comes from
* paths are relative to build/benches/design/pdly2_taps/, where make benches copies this deck and writes kit.spice
* A rises and falls over the reference slew, X drives the reference load. Each tap's 50 % point is taken from
* the extracted netlist's inner nets.
.include kit.spice
.include ../../../extracted/dml_pdly2.spice
.temp 25
.option method=gear reltol=1e-4 chgtol=1e-16
.param vdd = 1.2
.param ramp = 161p
.csparam half = {vdd / 2}
VVDD VDD 0 {vdd}
VA A 0 PWL(0 0 1n 0 {1n + ramp} {vdd} 6n {vdd} {6n + ramp} 0)
VS0 S0 0 {vdd}
VS1 S1 0 {vdd}
VCLK CLK 0 {vdd}
CL X 0 11.5f
XDUT X A S0 S1 CLK VDD 0 dml_pdly2
.tran 1p 11n
.control
run
meas tran step12_rise trig v(xdut.t1) val=half rise=1 targ v(xdut.t2) val=half rise=1
meas tran step23_rise trig v(xdut.t2) val=half rise=1 targ v(xdut.t3) val=half rise=1
meas tran step34_rise trig v(xdut.t3) val=half rise=1 targ v(xdut.t4) val=half rise=1
meas tran step12_fall trig v(xdut.t1) val=half fall=1 targ v(xdut.t2) val=half fall=1
meas tran step23_fall trig v(xdut.t2) val=half fall=1 targ v(xdut.t3) val=half fall=1
meas tran step34_fall trig v(xdut.t3) val=half fall=1 targ v(xdut.t4) val=half fall=1
meas tran t4_to_x_rise trig v(xdut.t4) val=half rise=1 targ v(x) val=half rise=1
meas tran t4_to_x_fall trig v(xdut.t4) val=half fall=1 targ v(x) val=half fall=1
.endc
.end
