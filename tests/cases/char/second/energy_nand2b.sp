* dml_nand2b at ${corner}: internal energy of arc A to Y, B high and CLKB low
.lib ${models} ${section}
.temp ${temp}
.option method=gear reltol=1e-5 chgtol=1e-16
.include ${netlist}

.param vdd=${vdd} slew=${slew}n load=${load}p
.param ramp={slew/0.6}
* A falls at 1 ns (Y rises) and rises again at 16 ns (Y falls)
.param down=1n up=16n
.param rise_from=0.5n rise_to=15n rise_short=10n
.param fall_from=15.5n fall_to=30n fall_short=25n

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VA A 0 PWL(0 {vdd} {down} {vdd} {down+ramp} 0 {up} 0 {up+ramp} {vdd})
VB B 0 {vdd}
VCLKB CLKB 0 0
CLOAD Y 0 {load}
XDUT Y A B CLKB VDD VSS dml_nand2b

* A 2 ps step keeps the rise energy within 0.1 % of a 0.5 ps run
.tran 1p 30n 0 2p

* Energy is VDD times the charge drawn less the standing current over the window. i(VVDD)
* flows into the + terminal, hence the sign.

* Y rising: the load's C VDD^2 comes out here
.meas tran charge_rise INTEG i(VVDD) FROM={rise_from} TO={rise_to}
.meas tran standing_rise FIND i(VVDD) AT={rise_to}
.meas tran energy_rise PARAM='-vdd*(charge_rise-standing_rise*(rise_to-rise_from))-load*vdd*vdd'
.meas tran charge_rise_short INTEG i(VVDD) FROM={rise_from} TO={rise_short}
.meas tran standing_rise_short FIND i(VVDD) AT={rise_short}
.meas tran energy_rise_short PARAM='-vdd*(charge_rise_short-standing_rise_short*(rise_short-rise_from))-load*vdd*vdd'
.meas tran y_high FIND v(Y) AT={rise_to}

* Y falling
.meas tran charge_fall INTEG i(VVDD) FROM={fall_from} TO={fall_to}
.meas tran standing_fall FIND i(VVDD) AT={fall_to}
.meas tran energy_fall PARAM='-vdd*(charge_fall-standing_fall*(fall_to-fall_from))'
.meas tran charge_fall_short INTEG i(VVDD) FROM={fall_from} TO={fall_short}
.meas tran standing_fall_short FIND i(VVDD) AT={fall_short}
.meas tran energy_fall_short PARAM='-vdd*(charge_fall_short-standing_fall_short*(fall_short-fall_from))'
.meas tran y_low FIND v(Y) AT={fall_to}
.end
