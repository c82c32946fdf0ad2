* dml_nand2b with its mode pin tied to the wrong rail (CLKB = 1 in static use)
.include ../../build/extracted/dml_nand2b.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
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
