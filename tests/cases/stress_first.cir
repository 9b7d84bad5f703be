stress testbench, worst device first in the netlist
* kit_tt.spice is written by the test from the project's kit set-up
.include kit_tt.spice
.include stress/core.spice

* device under test
.subckt dut a b c
XC1 a n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Vn n 0 SIN(-0.6 0.3 915e6)
XM1 a b c 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcore a b c n core
.ends

* board
Va a 0 SIN(0.9 0.5 915e6)
Vb b 0 0.3
Vc c 0 SIN(0 0.2 915e6 0 0 90)
Vhv hv 0 5
Rboard hv 0 1meg
Xdut a b c dut

* every node, and the drain current of XM1
.save all @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 10p 3n
write stress_first.raw
write stress_partial.raw v(a) v(b) v(c)
.endc
.end
