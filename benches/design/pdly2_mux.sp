* dml_pdly2's mux: AOI22 levels against tri-state inverter pairs, schematic, tt, select states 0 and 1
* paths are relative to build/benches/design/pdly2_mux/, where make benches copies this deck and writes kit.spice
* Two copies of dml_pdly2's chain and mux with the reference slew and load. In the AOI22 form each level is a
* kit-style AOI22 (NMOS 0.74 um, PMOS 1.12 um), whose pull-up stacks a tap above a select device on one branch.
* In the tri-state form (cdl/dml_pdly2.cdl) each level is two tri-state inverters (NMOS 0.64 um, PMOS 1.0 um)
* with the tap next to the output on every branch. Both then take an inverter and the footed output stage.
.include kit.spice
.temp 25
.param vdd = 1.2
.param ramp = 161p
.param load = 11.5f
.csparam half = {vdd / 2}

* one pair: Type-B headless inverter, Type-A footless inverter
.subckt pair t a clk clkb vdd vss
xp0 b a vdd vdd sg13_lv_pmos w=0.56u l=0.13u m=2
xn0 b a vss vss sg13_lv_nmos w=0.56u l=0.13u
xn1 b clkb vss vss sg13_lv_nmos w=0.56u l=0.13u
xn2 t b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp1 t b vdd vdd sg13_lv_pmos w=0.37u l=0.13u
xp2 t clk vdd vdd sg13_lv_pmos w=0.37u l=0.13u
.ends
.subckt inv y a vdd vss wn=0.74u wp=1.12u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends
* y = !(s ? d1 : d0), sb = !s
.subckt aoi22 y d0 d1 s sb vdd vss
xn0 y d0 x0 vss sg13_lv_nmos w=0.74u l=0.13u
xn1 x0 sb vss vss sg13_lv_nmos w=0.74u l=0.13u
xn2 y d1 x1 vss sg13_lv_nmos w=0.74u l=0.13u
xn3 x1 s vss vss sg13_lv_nmos w=0.74u l=0.13u
xp0 m d0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp1 m sb vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp2 y d1 m vdd sg13_lv_pmos w=1.12u l=0.13u
xp3 y s m vdd sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt tristate2 y d0 d1 s sb vdd vss
xn0 y d0 x0 vss sg13_lv_nmos w=0.64u l=0.13u
xn1 x0 sb vss vss sg13_lv_nmos w=0.64u l=0.13u
xn2 y d1 x1 vss sg13_lv_nmos w=0.64u l=0.13u
xn3 x1 s vss vss sg13_lv_nmos w=0.64u l=0.13u
xp0 y d0 m0 vdd sg13_lv_pmos w=1.0u l=0.13u
xp1 m0 s vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp2 y d1 m1 vdd sg13_lv_pmos w=1.0u l=0.13u
xp3 m1 sb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
.ends
* the footed output stage
.subckt output x m clk vdd vss
xn0 foot clk vss vss sg13_lv_nmos w=0.74u l=0.13u m=2
xn1 x m foot vss sg13_lv_nmos w=0.74u l=0.13u
xp0 x clk vdd vdd sg13_lv_pmos w=0.37u l=0.13u
xp1 x m vdd vdd sg13_lv_pmos w=0.37u l=0.13u
.ends

vvdd vdd 0 {vdd}
vclk clk 0 {vdd}
vclkb clkb 0 0
va a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 6n {vdd} {6n + ramp} 0)
* the first level's select and its complement: S0 = 0 (state 0) on lo, lob; S0 = 1 (state 1) on hi, hib.
* The second level passes the first level's output on, as with S1 = 0.
vlo lo 0 0
vlob lob 0 {vdd}
vhi hi 0 {vdd}
vhib hib 0 0

* AOI22 form, state 0 then state 1
xa1 at1 a clk clkb vdd 0 pair
xa2 at2 at1 clk clkb vdd 0 pair
xa3 au at1 at2 lo lob vdd 0 aoi22
xa4 av au au lo lob vdd 0 aoi22
xa5 am av vdd 0 inv
xa6 ax0 am clk vdd 0 output
ca0 ax0 0 {load}
xb1 bt1 a clk clkb vdd 0 pair
xb2 bt2 bt1 clk clkb vdd 0 pair
xb3 bu bt1 bt2 hi hib vdd 0 aoi22
xb4 bv bu bu lo lob vdd 0 aoi22
xb5 bm bv vdd 0 inv
xb6 ax1 bm clk vdd 0 output
ca1 ax1 0 {load}
* tri-state form, state 0 then state 1
xc1 ct1 a clk clkb vdd 0 pair
xc2 ct2 ct1 clk clkb vdd 0 pair
xc3 cu ct1 ct2 lo lob vdd 0 tristate2
xc4 cv cu cu lo lob vdd 0 tristate2
xc5 cm cv vdd 0 inv
xc6 tx0 cm clk vdd 0 output
ct0 tx0 0 {load}
xd1 dt1 a clk clkb vdd 0 pair
xd2 dt2 dt1 clk clkb vdd 0 pair
xd3 du dt1 dt2 hi hib vdd 0 tristate2
xd4 dv du du lo lob vdd 0 tristate2
xd5 dm dv vdd 0 inv
xd6 tx1 dm clk vdd 0 output
ct1 tx1 0 {load}

.tran 2p 11n
.control
run
meas tran aoi22_s0_fall trig v(a) val=half fall=1 targ v(ax0) val=half fall=1
meas tran aoi22_s1_fall trig v(a) val=half fall=1 targ v(ax1) val=half fall=1
meas tran aoi22_s0_rise trig v(a) val=half rise=1 targ v(ax0) val=half rise=1
meas tran aoi22_s1_rise trig v(a) val=half rise=1 targ v(ax1) val=half rise=1
meas tran tristate_s0_fall trig v(a) val=half fall=1 targ v(tx0) val=half fall=1
meas tran tristate_s1_fall trig v(a) val=half fall=1 targ v(tx1) val=half fall=1
meas tran tristate_s0_rise trig v(a) val=half rise=1 targ v(tx0) val=half rise=1
meas tran tristate_s1_rise trig v(a) val=half rise=1 targ v(tx1) val=half rise=1
meas tran tap_step_fall trig v(ct1) val=half fall=1 targ v(ct2) val=half fall=1
meas tran tap_step_rise trig v(ct1) val=half rise=1 targ v(ct2) val=half rise=1
.endc
.end
