* Precharge of four alternating footless and headless stages after a full evaluation
* paths are relative to build/benches/review/precharge_ripple/, where make benches copies this deck and writes kit.spice
.include kit.spice
.include ../../../extracted/dml_nand2b.spice
.include ../../../extracted/dml_nor2a.spice
.param vdd = 1.2
vvdd vdd 0 {vdd}
* evaluate from 0 to 3 ns with the entry low, then precharge from 3 ns with the entry back high
vclk clk 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 8n 0)
vclkb clkb 0 pwl(0 0 3n 0 3.05n {vdd} 8n {vdd})
vin in 0 pwl(0 0 3n 0 3.05n {vdd} 8n {vdd})
x1 y1 in in clkb vdd 0 dml_nand2b
x2 y2 y1 y1 clk vdd 0 dml_nor2a
x3 y3 y2 y2 clkb vdd 0 dml_nand2b
x4 y4 y3 y3 clk vdd 0 dml_nor2a
* a fifth stage as each stage's load
x5 y5 y4 y4 clkb vdd 0 dml_nand2b
.control
tran 2p 8n
meas tran t1 when v(y1)=0.12 fall=1 from=3n
meas tran t2 when v(y2)=1.08 rise=1 from=3n
meas tran t3 when v(y3)=0.12 fall=1 from=3n
meas tran t4 when v(y4)=1.08 rise=1 from=3n
let stage1 = t1 - 3.025e-9
let stage4 = t4 - 3.025e-9
print stage1 stage4
quit
.endc
.end
