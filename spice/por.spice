* por

.subckt por VDDT POR_N VSS

* level sense: one nfet_01v8 diode over 2 Mohm of res_high_po, so sense sits
* a gate-source drop under VDDT once VDDT passes the threshold
* diode: L 4 at about 0.5 uA (tt, VDDT 1.8 V) keeps its drop near the threshold
* at every corner
xmd VDDT VDDT sense VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs sense VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2000
* 0.8 pF on sense: the diode charges it as VDDT rises, so it adds little delay
* after a fast edge; the 2 Mohm sets only its discharge
xcs sense VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* first inverter: a strong pfet against a weak long nfet puts its trip near
* 0.65 VDDT, so the reset lets go at about two and a half diode drops
xmp1 early sense VDDT VDDT sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 early sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
xmp2 POR_N early VDDT VDDT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 POR_N early VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.58 ps=2.58
.ends por
