* decap
.subckt decap VOUT VSS

* 60 pF of nfet gate (8.3 fF/um2): gate on VOUT, channel and body on VSS, so the
* device is in inversion above its threshold. L 4 keeps the channel's RC near
* 60 ps, far under the RF period. Under 0.5 V the cap drops in depletion, which
* speeds start-up.
xmc VSS VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 m=88 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends decap
