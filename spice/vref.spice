* vref

* NBIAS unit: an nfet_01v8 of W = 1 um, L = 4 um with its source at VSS sinks
* 12 nA at tt, 27 C, rising with temperature (PTAT).
* REF_OK rises once VREF has settled, several microseconds after the core starts.

.subckt vref VOUT VREF NBIAS DIS REF_OK VSS

* PTAT core, subthreshold beta multiplier
* mirror: pfet_01v8_lvt because pfet_01v8 needs 0.8 V of VSG at 1 nA/um and
* would not fit VOUT of 0.85 V (lvt swept separately, 30 nA at VSG 0.43 V)
xmp1 cas1 pgate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 pgate pgate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc1 NBIAS pcas cas1 VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mn1: 12 nA/um, gm/ID 23 at L 4 (nfet_01v8 tt table), weak inversion for a clean PTAT step
xmn1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mn2: eight times mn1, so the step is n VT ln 8, about 73 mV
xmn2 drain2 NBIAS src2 VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* cascode: nfet_01v8_lvt at 4 nA/um (gm/ID 26) holds mn2 drain near 0.15 V
xmn2c pgate NBIAS drain2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr1 src2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1293

* cascode bias, weak long diode so the mirrors keep 0.15 V across them
xmpb pcas pcas VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb pcas NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output: PTAT current into res_high_po beside a diode-connected nfet on res_high_po,
* mirrored at four times the core's current so that the VREF node settles within
* a microsecond of the core
* r2 and r3 set the level and cancel the diode's slope of -1 mV/K
xmp3 cas3 pgate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmc3 VREF pcas cas3 VOUT sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xr2 VREF diode VSS sky130_fd_pr__res_high_po w=0.35 l=950
* diode: 2 nA/um, gm/ID 26 (nfet_01v8 tt table, L 1), small gate to keep VREF settling fast
xmd diode diode VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr3 VREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2975

* start-up
* kick is pulled up by the off-state leakage of a short lvt pfet, which exceeds
* that of the stacked nfets below it when NBIAS is at VSS, and the mos cap
* lifts it on a fast VOUT edge. kick pulls the mirror gate and the cascode bias
* low, which drives current into NBIAS, and the stack then pulls kick low. What
* remains is the pfet leakage, under 5 nA at ff_hot.
xmpsu kick VOUT VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcsu VOUT kick VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnsu2 kick NBIAS kickstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnsu3 kickstack NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnsu4 pcas kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnsu5 pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* settling timer for REF_OK
* ramp node charged at half an NBIAS unit into 60 fF, cleared while kick is high.
* REF_OK follows a few microseconds after the core starts, the inverter trip scaling with VOUT
xmnt ptime NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt ptime ptime VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr ramp ptime VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcr ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xmnrk ramp kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverters: long channels limit the crowbar current while ramp crosses the trip
xmpi1 rampb ramp VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmni1 rampb ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpi2 REF_OK rampb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmni2 REF_OK rampb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hold REF_OK low while rampb is still charging on a fast VOUT edge
xmnok REF_OK kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disable
xmdn NBIAS DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdr VREF DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdk kick DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdt ramp DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vref
