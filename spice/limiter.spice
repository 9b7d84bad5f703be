* limiter

.subckt limiter VOUT VREF NBIAS DIS REF_OK VSS

* divider: tap equals VREF at VOUT of 1.74 V, so onset sits near 1.78 V once the
* amplifier has sunk the bleed current
* switch: opens the divider while DIS is high
xmsw top DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtop top tap VSS sky130_fd_pr__res_high_po w=0.35 l=13350
xrbot tap VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4630

* error amplifier, nfet_01v8_lvt pair against VREF
* tail: one NBIAS unit, 12 nA at tt, low so the amplifier's zero sits under the crossover
xmtail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair: 3 nA/um, gm/ID 27 (nfet_01v8_lvt tt, L 4)
xmin1 gate VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin2 mirror tap tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load: pfet_01v8_lvt (swept separately), L 4 for output resistance
xmld1 mirror mirror VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmld2 gate mirror VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shunt: nfet_01v8, about 25 uA/um at VGS 0.9 V (tt table, L 0.15), 5 mA with margin
xmshunt VOUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6

* fast path: VOUT edges couple straight into the shunt gate, which needs neither
* VREF nor NBIAS, and the same coupling adds a proportional term that holds the
* phase margin where the amplifier alone would not
xcff VOUT gate sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
* bleed: lets the gate fall back when the amplifier is not yet biased
xmbleed gate NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up hold: until the reference has settled, an inverter of REF_OK turns on
* a pull-down of the shunt gate. Without it the coupling from VOUT lifts the gate
* while NBIAS is still at VSS, and the shunt held VOUT near 0.6 V at -12 dBm.
* inverter: lvt pfet at L 2, as every pfet here that is off in normal use, nothing static
xmpnr notready REF_OK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnnr notready REF_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-down: 0.15 uA/um at VGS 0.6 V (nfet_01v8 tt table, L 4), far above the coupled
* fraction of a nanoampere at a -12 dBm start-up
xmhold gate notready VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disable
xmdis gate DIS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends limiter
