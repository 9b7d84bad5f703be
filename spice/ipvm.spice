* ipvm
.subckt ipvm RFP RFN GP GN CT VSS

* series C1, split over both legs to keep the port balanced
xc1p RFP p1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1n RFN p2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 1:2 transformer: L2 = 4 L1, k 0.8, Q 15 at 915 MHz. L2 of 600 nH keeps the
* secondary's resonance with its gate load (about 40 fF) above 915 MHz, so
* the gates swing in phase with their drains
lpri p1 r1 150n
rpri r1 p2 {2*3.14159265*915e6*150e-9/15}
lsecp GP r2 150n
rsecp r2 CT {2*3.14159265*915e6*150e-9/15}
lsecn CT r3 150n
rsecn r3 GN {2*3.14159265*915e6*150e-9/15}
kpp lpri lsecp 0.8
kpn lpri lsecn 0.8
ksec lsecp lsecn 0.99

* centre tap: ac ground, so both ends swing alike whatever their loads
xcct CT VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* winding leakage to substrate, part of the model: it gives the primary,
* floating between the two C1 halves, its dc level
rleak p2 VSS 1e12

* estimated wire loads: C1 bottom plates
cw1 p1 VSS 60f
cw2 p2 VSS 60f
.ends ipvm
