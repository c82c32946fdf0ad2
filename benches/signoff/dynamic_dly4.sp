* dml_dly4: static-mode A to X against the dynamic-mode evaluate delay, at the reference slew and load
.param ramp = 161p
.param tclk = 3n
.param offset = 300p
.csparam half = {vdd/2}
.csparam offset = {offset}

vvdd vdd 0 {vdd}

* static mode, A rises at 1 ns and falls at 4 ns
va_static a_static 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 4n {vdd} {4n + ramp} 0)
xstatic x_static a_static vdd vdd 0 dml_dly4
cl_static x_static 0 11.5f

* dynamic mode, precharge with A high until CLK rises at tclk
* A falls once, offset after the 50 % point of CLK. Starting earlier, A's pull-up on n1 still
* fights the predischarge device until CLKB has fallen.
vclk clk 0 pwl(0 0 {tclk} 0 {tclk + ramp} {vdd})
va_dynamic a_dynamic 0 pwl(0 {vdd} {tclk + ramp/2 + offset} {vdd} {tclk + ramp*3/2 + offset} 0)
xdynamic x_dynamic a_dynamic clk vdd 0 dml_dly4
cl_dynamic x_dynamic 0 11.5f

.control
* Keep the 1 ps maximum step: with 2 ps, ngspice ends this run on "Timestep too small" at 6 ns.
tran 1p 6n 0 1p
meas tran static_rise trig v(a_static) val=$&half rise=1 targ v(x_static) val=$&half rise=1
meas tran static_fall trig v(a_static) val=$&half fall=1 targ v(x_static) val=$&half fall=1
meas tran evaluate trig v(a_dynamic) val=$&half fall=1 targ v(x_dynamic) val=$&half fall=1
let static_rise_ps = static_rise * 1e12
let static_fall_ps = static_fall * 1e12
let evaluate_ps = evaluate * 1e12
let offset_ps = offset * 1e12
let speedup = max(static_rise, static_fall) / evaluate
print static_rise_ps static_fall_ps evaluate_ps offset_ps speedup
quit
.endc
