* dml_nand2b with its mode pin tied to the wrong rail (CLKB = 1 in static use)
* paths are relative to build/benches/review/mode_pin_wrong_level/, where make benches copies this deck and writes kit.spice
.include ../../../extracted/dml_nand2b.spice
.include kit.spice
.param vdd = 1.2
vvdd vdd 0 {vdd}
vclkb clkb 0 {vdd}
va a 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd})
vb b 0 {vdd}
xdut y a b clkb vdd 0 dml_nand2b
cl y 0 11.5f
.control
tran 5p 4n
meas tran y_a_low find v(y) at=1.9n
meas tran y_a_high find v(y) at=3.9n
meas tran i_a_low find i(vvdd) at=1.9n
quit
.endc
.end
