* dml_dlyhold sizing: stage count and evaluation sizes against the faster edge and the internal energy, schematic, tt
* paths are relative to build/benches/design/dlyhold_sizing/, where make benches copies this deck and writes kit.spice
* Five chains of Type-B and Type-A DML inverters, A into a Type-B stage first, each with its own supply and
* the reference load. Every self-restore and clocked device is 0.15 um, every evaluation device 0.30 um
* unless named. The static inverter that makes CLKB draws no switching energy in static mode and is left out.
*   six:   six stages at L = 0.13 um, output NMOS 0.74 um
*   four:  four stages, Type-B evaluation PMOS at L = 0.22 um, output NMOS 0.74 um
*   two74: two stages, Type-B evaluation PMOS at L = 0.50 um, output NMOS 0.74 um
*   two:   two stages, Type-B evaluation PMOS at L = 0.60 um, output NMOS two fingers of 0.15 um, as in dml_dlyhold
*   two80: as two, with the PMOS at L = 0.80 um
.include kit.spice
.temp 25
.param vdd = 1.2
.param ramp = 161p
.param load = 11.5f
.csparam half = {vdd / 2}
.csparam supply = {vdd}
.csparam cload = {load}

* Type-B headless inverter
.subckt stage_b y a clkb vdd vss wb=0.3u lb=0.13u
xp0 y a vdd vdd sg13_lv_pmos w={wb} l={lb}
xn0 y a vss vss sg13_lv_nmos w=0.15u l=0.13u
xn1 y clkb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
* Type-A footless inverter
.subckt stage_a y a clk vdd vss wa=0.3u fingers=1
xn0 y a vss vss sg13_lv_nmos w={wa} l=0.13u ng={fingers}
xp0 y a vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xp1 y clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends

vclk clk 0 {vdd}
vclkb clkb 0 0
va a 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} 0 6n 0 {6n + ramp} {vdd})

vsix vsix 0 {vdd}
xs1 s1 a clkb vsix 0 stage_b
xs2 s2 s1 clk vsix 0 stage_a
xs3 s3 s2 clkb vsix 0 stage_b
xs4 s4 s3 clk vsix 0 stage_a
xs5 s5 s4 clkb vsix 0 stage_b
xs6 xsix s5 clk vsix 0 stage_a wa=0.74u
csix xsix 0 {load}

vfour vfour 0 {vdd}
xf1 f1 a clkb vfour 0 stage_b lb=0.22u
xf2 f2 f1 clk vfour 0 stage_a
xf3 f3 f2 clkb vfour 0 stage_b lb=0.22u
xf4 xfour f3 clk vfour 0 stage_a wa=0.74u
cfour xfour 0 {load}

vtwo74 vtwo74 0 {vdd}
xw1 w1 a clkb vtwo74 0 stage_b lb=0.5u
xw2 xtwo74 w1 clk vtwo74 0 stage_a wa=0.74u
ctwo74 xtwo74 0 {load}

vtwo vtwo 0 {vdd}
xt1 t1 a clkb vtwo 0 stage_b lb=0.6u
xt2 xtwo t1 clk vtwo 0 stage_a fingers=2
ctwo xtwo 0 {load}

vtwo80 vtwo80 0 {vdd}
xu1 u1 a clkb vtwo80 0 stage_b lb=0.8u
xu2 xtwo80 u1 clk vtwo80 0 stage_a fingers=2
ctwo80 xtwo80 0 {load}

.control
set num_threads=1
tran 1p 11n 0 1p
* A falls at 1 ns and rises at 6 ns; X falls on the evaluating edges and rises on the self-restoring ones
foreach chain six four two74 two two80
  meas tran {$chain}_fall trig v(a) val=$&half fall=1 targ v(x{$chain}) val=$&half fall=1
  meas tran {$chain}_rise trig v(a) val=$&half rise=1 targ v(x{$chain}) val=$&half rise=1
  meas tran {$chain}_charge integ i(v{$chain}) from=0.9n to=10.9n
end
* the first stage of the chosen chain on its own: its evaluating rise and its self-restoring fall
meas tran two_stage1_rise trig v(a) val=$&half fall=1 targ v(t1) val=$&half rise=1
meas tran two_stage1_fall trig v(a) val=$&half rise=1 targ v(t1) val=$&half fall=1
* internal energy per transition: the supply's energy over both edges less the load's C x VDD^2, halved
foreach chain six four two74 two two80
  let {$chain}_energy = (-{$chain}_charge * supply - cload * supply * supply) / 2
  print {$chain}_energy
end
quit
.endc
.end
