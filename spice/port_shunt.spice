* port_shunt
.subckt port_shunt RFP RFN PORT_GATE VSS

* nfet_01v8 across the port, gate swung to VOUT by the limiter. With the port's
* common mode near VOUT/2 it sees about 0.9 V of VGS, and W/L 270 gives near
* 50 ohm, which holds the port under 0.5 V at +10 dBm on the bench's match.
xmport RFP PORT_GATE RFN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends port_shunt
