* ready_det

.subckt ready_det VOUT VREF NBIAS DIS READY REF_OK VSS

* divider
* tap is 0.4873 VOUT with READY low and 0.5042 VOUT with READY high. The
* comparator adds 18 mV at VOUT at tt, 20 mV at ss_cold and 36 mV at ff_hot,
* where VREF is lowest, so READY rises at 0.941 to 0.962 V over the corners
* (detector bench, schematic). The divider alone would give 32 mV of
* hysteresis, and the comparator takes back 4 mV of it at tt and 9 mV at
* ff_hot, which sets xrhys.
xmsw top DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtop top tap VSS sky130_fd_pr__res_high_po w=0.35 l=5712
xrbot tap lower VSS sky130_fd_pr__res_high_po w=0.35 l=5429
xrhys lower VSS VSS sky130_fd_pr__res_high_po w=0.35 l=380
* shorts xrhys while READY is low
xmhys lower readyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* speed-up capacitor
* the tap follows a 1 V/us fall through xctop rather than through 11 Mohm.
* xctop takes a larger share of the tap's whole capacitance than the
* resistor ratio of 0.49, so on a fast fall the tap leads VOUT's share and
* crosses VREF near VOUT 0.94 V at tt. That margin outruns VREF's own sag on
* the same fall (20 to 25 mV) and the comparator's delay, and it decays within
* a few microseconds. It was raised from 15 um square when the wider input
* pair loaded the tap.
xctop top tap sky130_fd_pr__cap_mim_m3_1 w=21 l=21 m=1

* bias: three copies of two NBIAS units into a pfet diode, 72 nA at tt
* A single copy took about 15 us to pull pbias down under the tail's gate at
* ss_cold, after REF_OK had risen, and the half-biased comparator let READY
* rise to 8% of VOUT with VOUT held at 0.85 V. Copies with m keep every pbias
* unit in the W 1 bin, so the tail's current does not move.
xmbn pbias NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xmbp pbias pbias VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
* bias off with DIS: pbias held at VOUT. Left to the leakage under it, pbias sat
* 0.14 V under VOUT, and the tail and feed drew 71 nA at ff_hot (leakage bench)
xmbo pbias disb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* first stage, pfet_01v8_lvt pair against VREF
* A pfet pair keeps its tail in saturation with a 0.45 V input at VOUT near
* 0.9 V at ss_cold, where an nfet pair starves. Each well is tied to the common
* source to avoid body effect.
* tail: sixty pbias units of 24 nA, but about 0.76 uA at tt with VOUT at the
* threshold, where its VSD is near 0.2 V (0.09 V at ss_cold). The extra
* current pays for the long loads below, so that the 1 V/us fall still
* reaches READY in time.
xmtail tail pbias VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
* pair: 6 nA/um, gm/ID 22 (pfet_01v8_lvt, L 0.5); 32 um2 each, for 2.7 mV of
* offset at one sigma, near 5.5 mV at VOUT
xmin1 first1 VREF tail tail sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmin2 first2 tap tail tail sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* diode loads keep both drains low-impedance, so neither side slews a high node
* loads and mirrors: W 2, L 8, so gm/ID falls to 15 (nfet) and 9 (pfet) at tt
* against 22 for the pair. At W 4, L 2 they ran at the pair's gm/ID and gave
* most of the comparator's offset. first1 and first2 sit near 0.54 V.
xmld1 first1 first1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmld2 first2 first2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, mirrors of both sides
* the tap side pulls second low through one nfet mirror, so a fall reaches
* READY without waiting on the pfet mirror of the VREF side
xmm1 pmir first1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet mirror: its gate must let go within 20 ns of a fall, so it is kept
* as small as the nfet mirrors
xmpm1 pmir pmir VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm2 second pmir VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm2 second first2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsdis second DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate with REF_OK and DIS
* pfet_01v8_lvt pull-ups, because pfet_01v8 barely turns on at VOUT of 0.9 V at ss_cold.
* L 2 keeps their off leakage under 0.5 nA/um at ff_hot (180 nA/um at L 0.35)
xmdp disb DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn disb DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* xmnp1 outruns the long xmnn1 once second is 0.3 to 0.45 V under VOUT, so a
* fall reaches READY before second has swung to VSS
xmnp1 readyb second VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnp2 readyb REF_OK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnp3 readyb disb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnn1 readyb second stack1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnn2 stack1 REF_OK stack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnn3 stack2 disb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output
* the pull-up is fed from two pbias units and the pull-down needs no bias, so
* an unbiased detector holds READY low
xmos feed pbias VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmop READY readyb feed VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmon READY readyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ready_det
