stress netlist with a plain bipolar transistor
.subckt dut a b c
Q1 a b c npn
.ends
Xdut a b c dut
.end
