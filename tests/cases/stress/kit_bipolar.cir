stress netlist with a kit device that has no terminal list
.subckt dut a b c
XQ1 a b c 0 sky130_fd_pr__npn_05v5_W1p00L1p00
.ends
Xdut a b c dut
.end
