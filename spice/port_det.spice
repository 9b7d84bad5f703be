* port_det
.subckt port_det RFP RFN MID PORT_GATE VSS

* Five-diode Dickson pump from MID to PORT_GATE, clocked alternately by RFN
* and RFP. MID carries RFP's swing, so every diode sees the whole differential
* swing and each adds the port's peak less one diode drop. The shunt's VGS
* peak is then about 5 times the swing above the drop, which sets the knee.

* clock capacitors: 72 fF, several times each pump node's own capacitance, so
* that the knee sits near one diode drop and the shunt's gate rises within
* about 20 cycles of a step to +10 dBm
xc1 p1 RFN sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2 p2 RFP sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3 p3 RFN sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4 p4 RFP sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* diodes: nfet_01v8 W/L 0.42/2, body on the anode in its own deep n-well.
* Near 1 uA, the pump's load at the knee, it runs at about 2.4 uA/um, where
* its VGS spreads only 0.06 V from ff_hot to ss_cold (0.71 to 0.77 V, gm/ID
* tables), against 0.23 V for lvt at the nanoamps of weak inversion. The drop
* is the knee's reference.
xd1 MID MID p1 MID sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 p1 p1 p2 p1 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 p2 p2 p3 p2 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4 p3 p3 p4 p3 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5 p4 p4 PORT_GATE p4 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bleed: 0.7 Mohm to VSS, in parallel with the limiter's 3 Mohm. It loads the
* pump with about 1 uA at the knee and releases the shunt's gate with a time
* constant near 50 cycles. A bleed to MID would leave the pump unloaded at the
* knee, where it would lift the gate at a far smaller swing.
xrb PORT_GATE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=700
.ends port_det
