* dml_line16's entry in dynamic mode at tt, with the port A low through precharge
* corner: tt
* paths are relative to build/benches/design/line_entry_tt/, where make benches copies this deck and writes kit.spice
* The entry (dml_invb_hd, dml_inva_ft, dml_nand2b, dml_nor2a) and the first dml_dly4, each net with
* 2 fF of wire and the last with the reference load. CLKB comes from the kit inverter on CLK, as in
* the block. A is low through the first precharge and evaluation, is set high in the middle of the
* second precharge and held through its evaluation, goes low again in the third precharge and stays
* low through the third evaluation and the fourth precharge. A check that fails prints
* "entry check failed".
.include kit.spice
.include ../../../extracted/kit/sg13g2_inv_1.spice
.include ../../../extracted/dml_invb_hd.spice
.include ../../../extracted/dml_inva_ft.spice
.include ../../../extracted/dml_nand2b.spice
.include ../../../extracted/dml_nor2a.spice
.include ../../../extracted/dml_dly4.spice
.option method=gear reltol=1e-4 chgtol=1e-16
.temp 25
.param vdd = 1.2
.param ramp = 161p
.csparam low = {0.1 * vdd}
.csparam high = {0.9 * vdd}
.csparam half = {vdd / 2}

vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 5n 0 {5n + ramp} {vdd} 10n {vdd} {10n + ramp} 0 15n 0 {15n + ramp} {vdd} 20n {vdd} {20n + ramp} 0 25n 0 {25n + ramp} {vdd} 30n {vdd} {30n + ramp} 0)
va a 0 pwl(0 0 12.5n 0 {12.5n + ramp} {vdd} 22.5n {vdd} {22.5n + ramp} 0)

xclkb clkb clk vdd 0 sg13g2_inv_1
x1 n1 a clkb vdd 0 dml_invb_hd
x2 n2 n1 clk vdd 0 dml_inva_ft
x3 n3 n2 n2 clkb vdd 0 dml_nand2b
x4 n4 n3 n3 clk vdd 0 dml_nor2a
x5 n5 n4 clk vdd 0 dml_dly4
cb clkb 0 2f
c1 n1 0 2f
c2 n2 0 2f
c3 n3 0 2f
c4 n4 0 2f
c5 n5 0 11.5f

.control
set num_threads=1
tran 2p 35n 0 2p
let broken = 0

* precharge ends: n1 and n3 low, n2, n4 and n5 high
foreach at 4.9n 14.9n 24.9n 34.9n
  meas tran p1 find v(n1) at=$at
  meas tran p2 find v(n2) at=$at
  meas tran p3 find v(n3) at=$at
  meas tran p4 find v(n4) at=$at
  meas tran p5 find v(n5) at=$at
  if (p1 > $&low) or (p3 > $&low) or (p2 < $&high) or (p4 < $&high) or (p5 < $&high)
    echo "entry check failed: a node is off its precharge level at $at"
    let broken = broken + 1
  end
  print p1 p2 p3 p4 p5
end

* VDD current at the end of a precharge with A low: the first starts from the DC point, the fourth
* follows an evaluation with A low. 1 uA bounds a fight; a headless entry draws 0.2 to 0.3 mA here.
meas tran standing_first avg i(vvdd) from=4.4n to=4.9n
meas tran standing_fourth avg i(vvdd) from=34.4n to=34.9n
if (abs(standing_first) > 1u) or (abs(standing_fourth) > 1u)
  echo "entry check failed: precharge current with A low"
  let broken = broken + 1
end

* evaluation with A low: every node leaves its precharge level
foreach at 9.9n 29.9n
  meas tran e1 find v(n1) at=$at
  meas tran e2 find v(n2) at=$at
  meas tran e3 find v(n3) at=$at
  meas tran e4 find v(n4) at=$at
  meas tran e5 find v(n5) at=$at
  if (e1 < $&high) or (e3 < $&high) or (e2 > $&low) or (e4 > $&low) or (e5 > $&low)
    echo "entry check failed: a node has not evaluated at $at"
    let broken = broken + 1
  end
  print e1 e2 e3 e4 e5
end

* evaluation with A high: every node holds its precharge level
meas tran held_n1 max v(n1) from=15n to=20n
meas tran held_n2 min v(n2) from=15n to=20n
meas tran held_n3 max v(n3) from=15n to=20n
meas tran held_n4 min v(n4) from=15n to=20n
meas tran held_n5 min v(n5) from=15n to=20n
if (held_n1 > $&low) or (held_n3 > $&low) or (held_n2 < $&high) or (held_n4 < $&high) or (held_n5 < $&high)
  echo "entry check failed: a held node left its precharge level"
  let broken = broken + 1
end

* evaluate delays from CLK's rising edge, A low, CLKB through the kit inverter
meas tran clock_to_n1 trig v(clk) val=$&half rise=1 targ v(n1) val=$&half rise=1
meas tran clock_to_n2 trig v(clk) val=$&half rise=1 targ v(n2) val=$&half fall=1
meas tran clock_to_n5 trig v(clk) val=$&half rise=1 targ v(n5) val=$&half fall=1
let clock_to_n1_ps = clock_to_n1 * 1e12
let clock_to_n2_ps = clock_to_n2 * 1e12
let clock_to_n5_ps = clock_to_n5 * 1e12
let standing_first_na = standing_first * 1e9
let standing_fourth_na = standing_fourth * 1e9
print clock_to_n1_ps clock_to_n2_ps clock_to_n5_ps standing_first_na standing_fourth_na broken
quit
.endc
.end
