* igr_core
.subckt igr_core RFP RFN GP GN CT MID S1 S2 VOUT VSS

* rectifiers: gm/ID 15 (lvt, L 0.15) at the 0.6 V boosted gate peak gives
* 20 uA per device in the conduction peak, so 3 uA average at a 15% angle.
* W 3 keeps each gate near 5 fF for the secondary budget. Body on the anode,
* deep n-well on the cathode, except m5's, which sits on VOUT because n5
* peaks 2.2 to 2.3 V above the substrate at -12 dBm.
xm1 VSS g1 n1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 n1 g2 S1 n1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 S1 g3 MID S1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 MID g4 S2 MID sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 S2 g5 n5 S2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* top rectifier: pfet outside any deep n-well; 2.5x the nfet width for its
* lower current density at the same overdrive. Its n-well (well6) follows the
* higher of n5 and VOUT, because n5 peaks about 0.55 V above VOUT and a well
* on VOUT would forward bias the p+ on n5 into the substrate every cycle.
xm6 VOUT g6 n5 well6 sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58

* well switches: minimum lvt pfets, the bias pair's device, so that each turns
* on within the 0.55 V by which n5 passes VOUT; one pulls well6 to n5, the
* other to VOUT
xw6n well6 VOUT n5 well6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw6v well6 n5 VOUT well6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* well junctions: Magic on this kit extracts no well diode, so they are not
* instances here, where the drawn core must match. The extraction carries
* every well as its area capacitance instead (120 aF/um2): deep n-well to
* substrate, p-well to deep n-well, n-well to substrate. Sidewalls, bias
* dependence and junction leakage are not modelled.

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

* gate bias to each nfet's own source
xb1 g1 n1 VSS pseudo_res
xb2 g2 S1 VSS pseudo_res
xb3 g3 MID VSS pseudo_res
xb4 g4 S2 VSS pseudo_res
xb5 g5 n5 VSS pseudo_res

* top gate biased to its cathode: with the gate on n5 only the boost drives
* m6, whose channel then carries 46 uA at most at -5 dBm (tt), and the chain
* had leaned on the p+ junction into a well on VOUT. On VOUT the gate also
* gains n5's mean rise over VOUT, and it is off with no RF.
xb6 g6 VOUT VSS pseudo_res

* RF common mode from the mid node
xbp RFP MID VSS pseudo_res
xbn RFN MID VSS pseudo_res

* IPVM centre tap from the mid node
xbct CT MID VSS pseudo_res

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
.ends pseudo_res
