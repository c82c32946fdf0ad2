* dml_nand2b at ${corner}: DC power in each static input state, CLKB held low
.lib ${models} ${section}
.temp ${temp}
.include ${netlist}

.param vdd=${vdd}

* One copy of the cell per state, each with its own supply and inputs. VSS and CLKB sit on
* ground, where they deliver no power.
VDD00 vdd00 0 {vdd}
VA00 a00 0 0
VB00 b00 0 0
X00 y00 a00 b00 0 vdd00 0 dml_nand2b

VDD01 vdd01 0 {vdd}
VA01 a01 0 0
VB01 b01 0 {vdd}
X01 y01 a01 b01 0 vdd01 0 dml_nand2b

VDD10 vdd10 0 {vdd}
VA10 a10 0 {vdd}
VB10 b10 0 0
X10 y10 a10 b10 0 vdd10 0 dml_nand2b

VDD11 vdd11 0 {vdd}
VA11 a11 0 {vdd}
VB11 b11 0 {vdd}
X11 y11 a11 b11 0 vdd11 0 dml_nand2b

.control
op
* Sources give their current into the + terminal, so delivered power is -V I
let power00 = -(v(vdd00)*i(VDD00) + v(a00)*i(VA00) + v(b00)*i(VB00))
let power01 = -(v(vdd01)*i(VDD01) + v(a01)*i(VA01) + v(b01)*i(VB01))
let power10 = -(v(vdd10)*i(VDD10) + v(a10)*i(VA10) + v(b10)*i(VB10))
let power11 = -(v(vdd11)*i(VDD11) + v(a11)*i(VA11) + v(b11)*i(VB11))
print power00 power01 power10 power11 v(y00) v(y01) v(y10) v(y11)
quit
.endc
.end
