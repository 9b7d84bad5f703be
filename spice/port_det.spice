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

* diodes: nfet_01v8 W/L 0.42/4, body on the anode in its own deep n-well.
* Near 0.4 uA, the pump's load at the knee, its VGS spreads far less over the
* corners than lvt's does at the nanoamps of weak inversion (gm/ID tables).
* L 4 rather than 2 halves the pump's current below the knee, which keeps the
* draw at -12 dBm near 0.6 uW at ff_hot, and lifts the knee by about 20 mV.
xd1 MID MID p1 MID sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 p1 p1 p2 p1 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 p2 p2 p3 p2 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4 p3 p3 p4 p3 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5 p4 p4 PORT_GATE p4 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bleed: 0.5 Mohm to MID, so that the pump's load and the shunt's gate-source
* voltage follow the port swing and not VOUT. A bleed to VSS took (VOUT/2)/R
* more from the pump as VOUT rose, which moved the knee from 0.71 to 0.90 V
* between VOUT of 0.3 and 1.7 V at ff_hot. It also lets the replica driver
* lift the gate from MID to VOUT with about 1.7 uA, and releases the gate
* within about 50 cycles.
xrb PORT_GATE MID VSS sky130_fd_pr__res_high_po w=0.35 l=500
.ends port_det
