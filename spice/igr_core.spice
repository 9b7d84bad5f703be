* igr_core
.subckt igr_core RFP RFN GP GN CT MID S1 S2 VOUT VSS

* rectifiers: gm/ID 15 (lvt, L 0.15) at the 0.6 V boosted gate peak gives
* 20 uA per device in the conduction peak, so 3 uA average at a 15% angle.
* W 3 keeps each gate near 5 fF for the secondary budget. Body on the anode,
* deep n-well on the cathode.
xm1 VSS g1 n1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 n1 g2 S1 n1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 S1 g3 MID S1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 MID g4 S2 MID sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 S2 g5 n5 S2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* top rectifier: pfet, n-well on VOUT outside any deep n-well; 2.5x the
* nfet width for its lower current density at the same overdrive
xm6 VOUT g6 n5 VOUT sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58

* well junctions: p-well to deep n-well, deep n-well to substrate (8 x 7 um wells)
xdw1 VSS n1 sky130_fd_pr__model__parasitic__diode_pw2dn area=20e-12 perim=18e-6
xdw2 n1 S1 sky130_fd_pr__model__parasitic__diode_pw2dn area=20e-12 perim=18e-6
xdw3 S1 MID sky130_fd_pr__model__parasitic__diode_pw2dn area=20e-12 perim=18e-6
xdw4 MID S2 sky130_fd_pr__model__parasitic__diode_pw2dn area=20e-12 perim=18e-6
xdw5 S2 n5 sky130_fd_pr__model__parasitic__diode_pw2dn area=20e-12 perim=18e-6
xds1 VSS n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=56e-12 perim=30e-6
xds2 VSS S1 sky130_fd_pr__model__parasitic__diode_ps2dn area=56e-12 perim=30e-6
xds3 VSS MID sky130_fd_pr__model__parasitic__diode_ps2dn area=56e-12 perim=30e-6
xds4 VSS S2 sky130_fd_pr__model__parasitic__diode_ps2dn area=56e-12 perim=30e-6
xds5 VSS n5 sky130_fd_pr__model__parasitic__diode_ps2dn area=56e-12 perim=30e-6

* n-well of the top rectifier to substrate; the kit has no n-well diode model,
* so the deep n-well junction stands in for it
xds6 VSS VOUT sky130_fd_pr__model__parasitic__diode_ps2dn area=40e-12 perim=26e-6

* pump capacitors C_A (RFP) and C_B (RFN): 0.7 pF, top plate on the chain node
xca1 n1 RFP sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcb2 S1 RFN sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xca3 MID RFP sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcb4 S2 RFN sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xca5 n5 RFP sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* gate coupling C_C: 25 fF, five times the gate, top plate on the gate
xcc1 g1 GN sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcc2 g2 GP sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcc3 g3 GN sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcc4 g4 GP sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcc5 g5 GN sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcc6 g6 GN sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* gate bias to each device's own source
xb1 g1 n1 VSS pseudo_res
xb2 g2 S1 VSS pseudo_res
xb3 g3 MID VSS pseudo_res
xb4 g4 S2 VSS pseudo_res
xb5 g5 n5 VSS pseudo_res
xb6 g6 n5 VSS pseudo_res

* RF common mode from the mid node
xbp RFP MID VSS pseudo_res
xbn RFN MID VSS pseudo_res

* IPVM centre tap from the mid node
xbct CT MID VSS pseudo_res

* estimated wire loads: bottom plates of C_A and C_B (met3 over field),
* chain nodes, gate nets
cpa RFP VSS 36f
cpb RFN VSS 24f
cwn1 n1 VSS 2f
cws1 S1 VSS 2f
cwmid MID VSS 2f
cws2 S2 VSS 2f
cwn5 n5 VSS 2f
cwout VOUT VSS 3f
cwgp GP VSS 2f
cwgn GN VSS 3f
cwg1 g1 VSS 0.3f
cwg2 g2 VSS 0.3f
cwg3 g3 VSS 0.3f
cwg4 g4 VSS 0.3f
cwg5 g5 VSS 0.3f
cwg6 g6 VSS 0.3f
.ends igr_core

* pseudo_res
* One back-to-back pair of pfet_01v8_lvt on a shared n-well. Near zero volts it
* is gigaohms, and it conducts symmetrically once the RF across it nears the
* lvt threshold, so each gate follows its source's mean level. The pair must
* be lvt: pfet_01v8 conducts only near 1 V, the gates then kept their charge
* while VOUT moved, and the bare chain swung between -0.6 and 3 V with a
* period near 27 us. L sets the trade (tools/pair_sweep.py): at 0.8 V of RF,
* L 0.4 gives 44 to 713 nS over the corners and 5.5 to 115 nW, and each end
* adds 0.32 to 0.35 fF at small signal. L 0.35 lost 2.4% of the port power at
* ff_hot, and at L 1 the bare chain collapsed from its level at tt.
.subckt pseudo_res A B VSS
xp1 A A well well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 B B well well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* n-well to substrate (2 x 3 um); the deep n-well junction stands in
xdw VSS well sky130_fd_pr__model__parasitic__diode_ps2dn area=6e-12 perim=10e-6
.ends pseudo_res
