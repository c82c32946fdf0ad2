this is no netlist
.SUBCKT garbled A Y
Q1 A Y
