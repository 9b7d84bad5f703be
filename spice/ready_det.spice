* ready_det

.subckt ready_det VOUT VREF NBIAS DIS READY REF_OK VSS

* divider: tap is 0.4716 VOUT with READY low and 0.4978 VOUT with READY high,
* so READY rises at 0.95 V and falls at 0.90 V with VREF at 0.448 V
* switch: opens the divider while DIS is high
xmsw top DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtop top tap VSS sky130_fd_pr__res_high_po w=0.35 l=6296
xrbot tap lower VSS sky130_fd_pr__res_high_po w=0.35 l=5619
xrhys lower VSS VSS sky130_fd_pr__res_high_po w=0.35 l=622
* hysteresis: shorts xrhys while READY is low
xmhys lower readyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* first stage, nfet_01v8_lvt pair against VREF
* tail: four NBIAS units, 50 nA at tt
xmtail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: 3 nA/um, gm/ID 27 (nfet_01v8_lvt tt, L 4); 32 um2 each for 1.5 mV of offset sigma
xmin1 first1 VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin2 first2 tap tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load: pfet_01v8_lvt (swept separately), L 8 and 32 um2 for matching and headroom at VOUT 0.9 V
xmld1 first1 first1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmld2 first2 first1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage: common source against two NBIAS units
* cs: W/L equal to the load's, so it trips where the pair balances, and small to keep the first stage fast
xmcs second first2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsink second NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsdis second DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* turn the common source off too, or it fights xmsdis while DIS is high
xmfdis first2 disb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate with REF_OK and DIS
* pfet_01v8_lvt pull-ups, because pfet_01v8 barely turns on at VOUT of 0.9 V at ss_cold.
* L 2 keeps their off leakage under 0.5 nA/um at ff_hot (180 nA/um at L 0.35)
xmdp disb DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn disb DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnp1 readyb second VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnp2 readyb REF_OK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnp3 readyb disb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnn1 readyb second stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnn2 stack1 REF_OK stack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnn3 stack2 disb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output
* the pull-up is fed from two NBIAS units through a pfet mirror and the pull-down
* needs no bias, so an unbiased detector holds READY low
xmbn pbias NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp pbias pbias VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmos feed pbias VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmop READY readyb feed VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmon READY readyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ready_det
