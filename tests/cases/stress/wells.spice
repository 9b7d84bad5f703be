* well junctions of the stress testbench
.subckt wells n b
XD4 n 0 sky130_fd_pr__model__parasitic__diode_ps2dn
+ area=1 perim=4
XD5 0 b sky130_fd_pr__model__parasitic__diode_pw2dn area = 1 perim = 4
.ends
