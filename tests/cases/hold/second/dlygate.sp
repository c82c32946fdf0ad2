* ${cell} at ${corner}: delays and internal energy, A up at 1 ns and down at 12 ns
.lib ${models} ${section}
.temp ${temp}
.option method=gear reltol=1e-5 chgtol=1e-16
.include ${netlist}

.param vdd=${vdd} ramp=${ramp}n load=${load}p
.param up=1n down=12n
.param rise_from=0.5n rise_to=11.5n fall_from=11.5n fall_to=22.5n

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VA A 0 PWL(0 0 {up} 0 {up+ramp} {vdd} {down} {vdd} {down+ramp} 0)
XDUT X A VDD VSS ${cell}
CLOAD X 0 {load}

.tran 1p 23n 0 1p

.meas tran rise TRIG v(A) VAL={vdd/2} RISE=1 TARG v(X) VAL={vdd/2} RISE=1
.meas tran fall TRIG v(A) VAL={vdd/2} FALL=1 TARG v(X) VAL={vdd/2} FALL=1
.meas tran x_high FIND v(X) AT={rise_to}
.meas tran x_low FIND v(X) AT={fall_to}

* VDD's charge over each half less its current at the half's end, held over the half.
* i(VVDD) flows into the + terminal, hence the sign. The load's C VDD^2 comes out of the rise.
.meas tran charge_rise INTEG i(VVDD) FROM={rise_from} TO={rise_to}
.meas tran standing_rise FIND i(VVDD) AT={rise_to}
.meas tran energy_rise PARAM='-vdd*(charge_rise-standing_rise*(rise_to-rise_from))-load*vdd*vdd'
.meas tran charge_fall INTEG i(VVDD) FROM={fall_from} TO={fall_to}
.meas tran standing_fall FIND i(VVDD) AT={fall_to}
.meas tran energy_fall PARAM='-vdd*(charge_fall-standing_fall*(fall_to-fall_from))'

* The same energy per transition from the whole cycle: half of VDD's energy less C VDD^2
.meas tran charge_cycle INTEG i(VVDD) FROM={rise_from} TO={fall_to}
.meas tran energy_cycle PARAM='(-vdd*(charge_cycle-standing_fall*(fall_to-rise_from))-load*vdd*vdd)/2'
.end
