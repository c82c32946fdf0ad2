* Footer and header width against the evaluating edge's static delay, schematic, tt, reference slew and load
* paths are relative to build/benches/design/footer_sizing/, where make benches copies this deck and writes kit.spice
* Each footed Type-A inverter has the evaluation NMOS of dml_inva_ft (0.74 um) over a footer of wf;
* each headed Type-B inverter the evaluation PMOS of dml_invb_hd (1.12 um) under a header of wh.
* The footless and headless copies are the reference. A switches once each way.
.include kit.spice
.temp 25
.param vdd = 1.2
.param ramp = 161p
.csparam half = {vdd / 2}

.subckt inva_ft y a clk vdd vss wf=0.74u
xn0 y a foot vss sg13_lv_nmos w=0.74u l=0.13u
xn1 foot clk vss vss sg13_lv_nmos w={wf} l=0.13u
xp0 y a vdd vdd sg13_lv_pmos w=0.37u l=0.13u
xp1 y clk vdd vdd sg13_lv_pmos w=0.37u l=0.13u
.ends
.subckt inva_fl y a clk vdd vss
xn0 y a vss vss sg13_lv_nmos w=0.74u l=0.13u
xp0 y a vdd vdd sg13_lv_pmos w=0.37u l=0.13u
xp1 y clk vdd vdd sg13_lv_pmos w=0.37u l=0.13u
.ends
.subckt invb_hd y a clkb vdd vss wh=1.12u
xp0 y a head vdd sg13_lv_pmos w=1.12u l=0.13u
xp1 head clkb vdd vdd sg13_lv_pmos w={wh} l=0.13u
xn0 y a vss vss sg13_lv_nmos w=0.56u l=0.13u
xn1 y clkb vss vss sg13_lv_nmos w=0.56u l=0.13u
.ends
.subckt invb_hl y a clkb vdd vss
xp0 y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn0 y a vss vss sg13_lv_nmos w=0.56u l=0.13u
xn1 y clkb vss vss sg13_lv_nmos w=0.56u l=0.13u
.ends

vvdd vdd 0 {vdd}
vclk clk 0 {vdd}
va a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 6n {vdd} {6n + ramp} 0)

* footed Type-A: footless, footer 1, 1.5 and 2 times the evaluation width
xa0 ya0 a clk vdd 0 inva_fl
xa1 ya1 a clk vdd 0 inva_ft wf=0.74u
xa2 ya2 a clk vdd 0 inva_ft wf=1.12u
xa3 ya3 a clk vdd 0 inva_ft wf=1.48u
* headed Type-B: headless, header 1, 1.5 and 2 times the evaluation width
xb0 yb0 a 0 vdd 0 invb_hl
xb1 yb1 a 0 vdd 0 invb_hd wh=1.12u
xb2 yb2 a 0 vdd 0 invb_hd wh=1.68u
xb3 yb3 a 0 vdd 0 invb_hd wh=2.24u
ca0 ya0 0 11.5f
ca1 ya1 0 11.5f
ca2 ya2 0 11.5f
ca3 ya3 0 11.5f
cb0 yb0 0 11.5f
cb1 yb1 0 11.5f
cb2 yb2 0 11.5f
cb3 yb3 0 11.5f

.control
set num_threads=1
tran 1p 11n 0 1p
* Type-A evaluates on Y falling, Type-B on Y rising
meas tran footless_fall trig v(a) val=$&half rise=1 targ v(ya0) val=$&half fall=1
meas tran footer_1x_fall trig v(a) val=$&half rise=1 targ v(ya1) val=$&half fall=1
meas tran footer_1p5x_fall trig v(a) val=$&half rise=1 targ v(ya2) val=$&half fall=1
meas tran footer_2x_fall trig v(a) val=$&half rise=1 targ v(ya3) val=$&half fall=1
meas tran headless_rise trig v(a) val=$&half fall=1 targ v(yb0) val=$&half rise=1
meas tran header_1x_rise trig v(a) val=$&half fall=1 targ v(yb1) val=$&half rise=1
meas tran header_1p5x_rise trig v(a) val=$&half fall=1 targ v(yb2) val=$&half rise=1
meas tran header_2x_rise trig v(a) val=$&half fall=1 targ v(yb3) val=$&half rise=1
* the self-restore edge, which the footer and header do not touch
meas tran footer_2x_rise trig v(a) val=$&half fall=1 targ v(ya3) val=$&half rise=1
meas tran header_2x_fall trig v(a) val=$&half rise=1 targ v(yb3) val=$&half fall=1
quit
.endc
.end
