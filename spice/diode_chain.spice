* diode_chain
* Comparison chain for the gate-boost gain: the rectifiers and pump capacitors
* of igr_core's schematic with diode-connected gates, no IPVM and no gate
* coupling. Like that schematic it holds no well junction and no wire
* estimate. It serves the boost bench only and is not part of the macro.
.subckt diode_chain RFP RFN VOUT VSS

* rectifiers as in igr_core, gates tied to the drain
xm1 VSS VSS n1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 n1 n1 n2 n1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 n2 n2 n3 n2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 n3 n3 n4 n3 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 n4 n4 n5 n4 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* top rectifier as in igr_core, gate on VOUT
xm6 VOUT VOUT n5 VOUT sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58

* pump capacitors C_A (RFP) and C_B (RFN): 0.7 pF, top plate on the chain node
xca1 n1 RFP sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcb2 n2 RFN sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xca3 n3 RFP sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcb4 n4 RFN sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xca5 n5 RFP sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* RF common mode from the mid node
xbp RFP n3 VSS diode_chain_pair
xbn RFN n3 VSS diode_chain_pair

.ends diode_chain

* diode_chain_pair
* The bias pair of igr_core. The drawn core reaches the benches as a flat
* extracted netlist with no pseudo_res in it, so this chain keeps its own copy.
.subckt diode_chain_pair A B VSS
xp1 A A well well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 B B well well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends diode_chain_pair
