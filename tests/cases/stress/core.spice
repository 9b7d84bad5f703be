* core of the stress testbench
.include wells.spice

.subckt core a b c n
XR1 a b m sky130_fd_pr__res_high_po_0p35 L=3.5
R1 a m 10k
Vm m 0 0.1
C1 b c 1p
L1 m q 10n
Rq q 0 1k
D3 0 c dplain
XD2 c b sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
Xwells n b wells
.ends

.model dplain d is=1e-15
