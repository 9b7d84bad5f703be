* vref

* NBIAS unit: an nfet_01v8 of W = 1 um, L = 4 um with its source at VSS sinks
* 12 nA at tt, 27 C, rising with temperature (PTAT).
* REF_OK rises on a timer 4 to 7 us after the core starts (handover bench), when
* VREF may still be well above its level. The limiter checks VREF's settling
* before its handover.

.subckt vref VOUT VREF NBIAS DIS REF_OK VSS

* PTAT core, subthreshold beta multiplier
* mirror: pfet_01v8_lvt because pfet_01v8 needs 0.8 V of VSG at 1 nA/um and
* would not fit VOUT of 0.85 V (lvt swept separately, 30 nA at VSG 0.43 V).
* 0.42 Mohm of res_high_po under each source (40 mV at 96 nA) cuts the mirrors'
* weak-inversion mismatch, which set most of VREF's 3.8% sigma
* W 16, L 8 (128 um2 at the same W/L, so the same VSG): at W 8, L 4 this pair
* still set most of VREF's 1.42% sigma, and the whole is now 0.78% (30 samples
* at tt, VOUT 0.95 V). More degeneration would cut it further but slows the
* start-up.
xrp1 VOUT src1 VSS sky130_fd_pr__res_high_po w=0.35 l=425
xmp1 cas1 pgate src1 VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrp2 VOUT src2p VSS sky130_fd_pr__res_high_po w=0.35 l=425
xmp2 pgate pgate src2p VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc1 NBIAS pcas cas1 VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* mn1: 12 nA/um, gm/ID 23 at L 4 (nfet_01v8 tt table), weak inversion for a clean PTAT step;
* W 8 for 96 nA, so the degenerated mirror gate still settles within a microsecond
xmn1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mn2: eight times mn1, so the step is n VT ln 8, about 73 mV
xmn2 drain2 NBIAS src2 VSS sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* cascode: nfet_01v8_lvt at 4 nA/um (gm/ID 26) holds mn2 drain near 0.15 V
xmn2c pgate NBIAS drain2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xr1 src2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=646

* cascode bias, weak long diode so the mirrors keep 0.15 V across them
xmpb pcas pcas VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb pcas NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate ties to VOUT
* pcas and pgate follow a 1 V/us fall of VOUT through these, so the mirrors and
* cascodes keep their VSG and VREF does not sag with VOUT (it fell 31 mV by
* VOUT 0.92 V without them)
xcpc VOUT pcas VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcpg VOUT pgate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output: PTAT current into res_high_po beside a diode-connected nfet on res_high_po,
* mirrored at twice the core's current so that the VREF node settles within
* a microsecond of the core
* r2 and r3 set the level and cancel the diode's slope of -1 mV/K
xrp3a VOUT src3 VSS sky130_fd_pr__res_high_po w=0.35 l=425
xrp3b VOUT src3 VSS sky130_fd_pr__res_high_po w=0.35 l=425
* twice xmp2, at its L
xmp3 cas3 pgate src3 VOUT sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmc3 VREF pcas cas3 VOUT sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xr2 VREF diode VSS sky130_fd_pr__res_high_po w=0.35 l=975
* diode: 2 nA/um, gm/ID 26 (nfet_01v8 tt table, L 1), small gate to keep VREF settling fast
xmd diode diode VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr3 VREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3054

* start-up
* kick is pulled up whenever NBIAS is low, so a core that has not started, or has
* collapsed, is kicked again, and REF_OK is held low meanwhile. Three lvt pfets
* at L 15 give about 25 nA at VOUT 0.8 V with NBIAS at VSS, and near 15 nA at
* VOUT 1.2 V once NBIAS is up. The mos cap lifts kick on a fast VOUT edge.
xmpsu1 kickup DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpsu2 kickmid1 NBIAS kickup VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpsu3 kickmid2 NBIAS kickmid1 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpsu4 kick NBIAS kickmid2 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcsu VOUT kick VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* release: lvt, short and wide, so that the running core holds kick at VSS even at ss_cold
xmnsu1 kick NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, so that kick starts the core from VOUT near 0.8 V
xmnsu2 pcas kick VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnsu3 pgate kick VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-VOUT stack
* low is high while VOUT is under about 0.5 V, where three lvt pfets in series
* outrun a long nfet gated by VOUT. The pfets' gate sits one diode under VOUT
* while NBIAS is up, so their draw stays near a few nA at any VOUT, and falls to
* VSS once low is high, with or without bias.
xmgd lowgate lowgate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgn lowgate NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgl lowgate low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgk lowgate kick VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlp1 lowa DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlp2 lowb lowgate lowa VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlp3 lowc lowgate lowb VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlp4 low lowgate lowc VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* one nfet at L 18, not two of L 15 in series: the node between them had no
* path of its own and rose to 4.8 V in the +10 dBm start from zero. L 19 and
* 20 fail the kit's parameter check at ss_cold (negative pclm)
xmln low VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* clear the core too, so that it restarts through the kick
xmlnb NBIAS low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* settling timer for REF_OK
* ramp charges from VOUT through res_high_po once the kick has let go, so its time
* follows the resistor and not the PTAT current. Cleared by kick, low and DIS.
xmtsw ramptop DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt ramptop ramp VSS sky130_fd_pr__res_high_po w=0.35 l=8000
xcr ramp VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
xmnrk ramp kick VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnrl ramp low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverters: long channels limit the crowbar current while ramp crosses the trip
xmpi1 rampb ramp VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmni1 rampb ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpi2 REF_OK rampb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmni2 REF_OK rampb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hold REF_OK low while the core is down or VOUT is low
xmnok REF_OK kick VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnol REF_OK low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* core level check
* vok stays high until VREF lifts an lvt nfet against 15 Mohm from VOUT, near
* 0.41 V at ss_cold, 0.36 V at tt and 0.29 V at ff_hot, and clears the timer and
* REF_OK meanwhile. A partly running core at VOUT of 0.6 to 0.75 V leaves VREF
* under that level, so REF_OK cannot rise there.
xmvsw vtop DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrv vtop vok VSS sky130_fd_pr__res_high_po w=0.35 l=16000
* check: 11 nA/um at the trip (nfet_01v8_lvt, L 1), 33 nA at VOUT 0.8 V
xmvn vok VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnrv ramp vok VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnov REF_OK vok VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disable
* the mirror gates are held at VOUT as well. Left floating at four times the
* mirror area, they drew 86 nA at ff_hot in the leakage screen
xmdip disb DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdin disb DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdpg pgate disb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdpc pcas disb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn NBIAS DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdr VREF DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdk kick DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdt ramp DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vref
