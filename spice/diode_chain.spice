* diode_chain
* Comparison chain for the gate-boost gain: the rectifiers, wells and pump
* capacitors of igr_core with diode-connected gates, no IPVM and no gate
* coupling. It serves the boost bench only and is not part of the macro.
.subckt diode_chain RFP RFN VOUT VSS

* rectifiers as in igr_core, gates tied to the drain
xm1 VSS VSS n1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 n1 n1 n2 n1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 n2 n2 n3 n2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 n3 n3 n4 n3 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 n4 n4 n5 n4 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* top rectifier as in igr_core, gate on VOUT
xm6 VOUT VOUT n5 VOUT sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58

* well junctions: p-well to deep n-well, deep n-well to substrate (8 x 7 um wells)
xdw1 VSS n1 sky130_fd_pr__model__parasitic__diode_pw2dn area=20e-12 perim=18e-6
xdw2 n1 n2 sky130_fd_pr__model__parasitic__diode_pw2dn area=20e-12 perim=18e-6
xdw3 n2 n3 sky130_fd_pr__model__parasitic__diode_pw2dn area=20e-12 perim=18e-6
xdw4 n3 n4 sky130_fd_pr__model__parasitic__diode_pw2dn area=20e-12 perim=18e-6
xdw5 n4 n5 sky130_fd_pr__model__parasitic__diode_pw2dn area=20e-12 perim=18e-6
xds1 VSS n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=56e-12 perim=30e-6
xds2 VSS n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=56e-12 perim=30e-6
xds3 VSS n3 sky130_fd_pr__model__parasitic__diode_ps2dn area=56e-12 perim=30e-6
xds4 VSS n4 sky130_fd_pr__model__parasitic__diode_ps2dn area=56e-12 perim=30e-6
xds5 VSS n5 sky130_fd_pr__model__parasitic__diode_ps2dn area=56e-12 perim=30e-6

* n-well of the top rectifier to substrate; the kit has no n-well diode model,
* so the deep n-well junction stands in for it
xds6 VSS VOUT sky130_fd_pr__model__parasitic__diode_ps2dn area=40e-12 perim=26e-6

* pump capacitors C_A (RFP) and C_B (RFN): 0.7 pF, top plate on the chain node
xca1 n1 RFP sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcb2 n2 RFN sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xca3 n3 RFP sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcb4 n4 RFN sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xca5 n5 RFP sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* RF common mode from the mid node
xbp RFP n3 VSS diode_chain_pair
xbn RFN n3 VSS diode_chain_pair

* estimated wire loads as in igr_core
cpa RFP VSS 36f
cpb RFN VSS 24f
cwn1 n1 VSS 2f
cwn2 n2 VSS 2f
cwn3 n3 VSS 2f
cwn4 n4 VSS 2f
cwn5 n5 VSS 2f
cwout VOUT VSS 3f
.ends diode_chain

* diode_chain_pair
* The bias pair of igr_core. The drawn core reaches the benches as a flat
* extracted netlist with no pseudo_res in it, so this chain keeps its own copy.
.subckt diode_chain_pair A B VSS
xp1 A A well well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 B B well well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdw VSS well sky130_fd_pr__model__parasitic__diode_ps2dn area=6e-12 perim=10e-6
.ends diode_chain_pair
