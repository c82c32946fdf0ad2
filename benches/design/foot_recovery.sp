* dml_inva_ft: VDD current through a long precharge after an evaluation, A at rest and then set, tt
* paths are relative to build/benches/design/foot_recovery/, where make benches copies this deck and writes kit.spice
.include kit.spice
.include ../../../extracted/dml_inva_ft.spice
.option method=gear reltol=1e-4 chgtol=1e-16
.temp 25
.param vdd = 1.2
.param ramp = 161p

vvdd vdd 0 {vdd}
* evaluation from 5 to 10 ns with A set 1 ns ahead, then precharge to the end; A back at rest from 10 ns,
* set again at 210 ns
vclk clk 0 pwl(0 0 5n 0 {5n + ramp} {vdd} 10n {vdd} {10n + ramp} 0)
va a 0 pwl(0 0 4n 0 {4n + ramp} {vdd} 10n {vdd} {10n + ramp} 0 210n 0 {210n + ramp} {vdd})
xdut y a clk vdd 0 dml_inva_ft
cl y 0 11.5f

.control
set num_threads=1
tran 5p 410n 0 5p
meas tran foot_kicked min v(xdut.foot) from=10n to=12n
meas tran rest_50ns avg i(vvdd) from=59.5n to=60n
meas tran rest_100ns avg i(vvdd) from=109.5n to=110n
meas tran rest_200ns avg i(vvdd) from=209.5n to=210n
meas tran set_50ns avg i(vvdd) from=259.5n to=260n
meas tran set_100ns avg i(vvdd) from=309.5n to=310n
meas tran set_200ns avg i(vvdd) from=409.5n to=410n
quit
.endc
.end
