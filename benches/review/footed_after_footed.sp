* Two footed Type-A DML inverters in series, first input held high
* paths are relative to build/benches/review/footed_after_footed/, where make benches copies this deck and writes kit.spice
.include kit.spice
.param vdd = 1.2
.subckt inva_ft y a clk vdd vss
* evaluation and footer
xn0 y a n1 vss sg13_lv_nmos w=0.74u l=0.13u
xn1 n1 clk vss vss sg13_lv_nmos w=0.74u l=0.13u
* self-restore at the sizing limit, and precharge
xp0 y a vdd vdd sg13_lv_pmos w=0.37u l=0.13u
xp1 y clk vdd vdd sg13_lv_pmos w=0.37u l=0.13u
.ends
vvdd vdd 0 {vdd}
vin in 0 {vdd}
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd} 10n {vdd})
x1 y1 in clk vdd 0 inva_ft
x2 y2 y1 clk vdd 0 inva_ft
c1 y1 0 20f
c2 y2 0 11.5f
.control
tran 2p 10n
meas tran y2_low min v(y2) from=2n to=10n
meas tran y1_fall when v(y1)=0.6 fall=1
meas tran y2_back when v(y2)=1.08 rise=1 from=2.1n
quit
.endc
.end
