* ready_det

.subckt ready_det VOUT VREF NBIAS DIS READY REF_OK VSS

* divider
* tap is 0.4782 VOUT with READY low and 0.4903 VOUT with READY high. The
* comparator adds about 16 mV at VOUT, so READY rises at 0.955 V and falls
* 24 mV lower at tt
xmsw top DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtop top tap VSS sky130_fd_pr__res_high_po w=0.35 l=5813
xrbot tap lower VSS sky130_fd_pr__res_high_po w=0.35 l=5328
xrhys lower VSS VSS sky130_fd_pr__res_high_po w=0.35 l=266
* shorts xrhys while READY is low
xmhys lower readyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* speed-up capacitor
* the tap follows a 1 V/us fall through xctop rather than through 11 Mohm.
* xctop is about 0.63 of the tap's whole capacitance, against a resistor
* ratio of 0.48, so on a fast fall the tap leads VOUT's share by some 40 mV.
* That margin outruns VREF's own sag on the same fall (20 to 25 mV) and the
* comparator's delay, and it decays within a few microseconds.
xctop top tap sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1

* bias: two NBIAS units into a pfet diode, 24 nA at tt
xmbn pbias NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp pbias pbias VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias off with DIS: pbias held at VOUT. Left to the leakage under it, pbias sat
* 0.14 V under VOUT, and the tail and feed drew 71 nA at ff_hot (leakage bench)
xmbo pbias disb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* first stage, pfet_01v8_lvt pair against VREF
* A pfet pair keeps its tail in saturation with a 0.45 V input at VOUT near
* 0.9 V at ss_cold, where an nfet pair starves. Each well is tied to the common
* source to avoid body effect.
* tail: twenty pbias units, 0.48 uA at tt
xmtail tail pbias VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pair: 7.5 nA/um, gm/ID 21 (pfet_01v8_lvt, L 0.5), VSG 0.35 V at ss_cold; 16 um2 each
xmin1 first1 VREF tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmin2 first2 tap tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* diode loads keep both drains low-impedance, so neither side slews a high node
* load: nfet_01v8_lvt at 60 nA/um (L 2), 8 um2 each, first1 and first2 under 0.5 V
xmld1 first1 first1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmld2 first2 first2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, mirrors of both sides
* the tap side pulls second low through one nfet mirror, so a fall reaches
* READY without waiting on the pfet mirror of the VREF side
xmm1 pmir first1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet mirror: 60 nA/um at L 2, 8 um2 each; its gate must let go within
* 20 ns of a fall, so it is kept as small as the nfet mirrors
xmpm1 pmir pmir VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpm2 second pmir VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2 second first2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
