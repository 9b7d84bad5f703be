* decap
.subckt decap VOUT VSS

* 60 pF of nfet gate (8.5 fF/um2): L 4 keeps the channel's RC near 60 ps, far
* under the RF period, and the cap drops in depletion below 0.5 V, which
* speeds start-up
xmc VOUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 m=88 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends decap
