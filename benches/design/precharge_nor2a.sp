* dml_nor2a: Y released from 0 V with A = B = 0, with and without the precharge device
* paths are relative to build/benches/design/precharge_nor2a/, where make benches copies this deck and writes kit.spice
.include kit.spice
.include ../../../extracted/dml_nor2a.spice
vvdd vdd 0 1.2
* CLK falls at 0.1 ns, 50 % at 0.108 ns
vclk clk 0 pwl(0 1.2 0.1n 1.2 0.1161n 0)
vclk_static clk_static 0 1.2
xprecharge y 0 0 clk vdd 0 dml_nor2a
xrestore y_static 0 0 clk_static vdd 0 dml_nor2a
cl y 0 11.5f
cl_static y_static 0 11.5f
.ic v(y)=0 v(y_static)=0
.control
tran 1p 3n uic
meas tran precharge when v(y)=0.6 rise=1
meas tran restore when v(y_static)=0.6 rise=1
let precharge_ps = (precharge - 0.108e-9) * 1e12
let restore_ps = restore * 1e12
print precharge_ps restore_ps
quit
.endc
.end
