* limiter

.subckt limiter VOUT VREF NBIAS DIS REF_OK PORT_GATE VSS

* precise loop on VREF
* divider: tap equals VREF at VOUT of 1.76 V at tt
* switch: opens the divider while DIS is high
xmsw top DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtop top tap VSS sky130_fd_pr__res_high_po w=0.35 l=13350
* speed-up: the resistors' own poly capacitance gives the tap a 1.2 us lag, so the
* boost comparator fired late and held on while VOUT fell. 0.13 pF across the top
* resistor matches the tap's 0.35 pF in the divider's ratio.
xctop top tap sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1
* bottom split for the boost comparator's tap, 5% under the amplifier's
xrbot1 tap tap_low VSS sky130_fd_pr__res_high_po w=0.35 l=232
xrbot2 tap_low VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4398
* speed-up: 0.2 pF more from the top lifts tap_low on a fast rise of VOUT, so the
* comparator fires about 0.1 V earlier on the 1.7 V/us rise of a +10 dBm step,
* and lets go earlier on the fall that follows; slow drifts see the divider alone
xclead top tap_low sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1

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

* proportional path: VOUT edges couple straight into the shunt gate, which holds
* the phase margin where the amplifier alone would not. 2.3 pF: with 1.6 pF the
* margin at 1 uA of shunt current and 1 nF fell to 44.9 deg at tt once the
* reference's bias rose (limiter_loop bench)
xcff VOUT gate sky130_fd_pr__cap_mim_m3_1 w=34 l=34 m=1

* start-up hold: until REF_OK is high and VREF has settled (waiting low, see the
* settle check below), a pull-down holds the shunt gate. Without it the coupling
* from VOUT lifts the gate while NBIAS is still at VSS, and the shunt held VOUT
* near 0.6 V at -12 dBm. The clamp below protects VOUT meanwhile.
* inverter: lvt pfet at L 2, as every pfet here that is off in normal use, nothing static
xmpnr notready REF_OK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnnr notready REF_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-down: nfet_01v8_lvt, 10 nA/um at VGS 0.35 V and 1 uA/um at 0.56 V (tt table,
* L 1), so it holds the gate near VSS against the 0.7 uA that 2.3 pF couples from
* a 0.3 V/us start-up while VOUT is still near 0.5 V
xmhold gate waiting VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost: once VOUT passes the precise level by about 60 mV, a comparator drives
* about 10 uA into the clamp's gate. The amplifier alone slews its own gate at
* 10 mV/us, far too slow for a step to +10 dBm from a light load, and charge
* pumped into that gate stays there. The clamp's gate drains through its own
* 1 Mohm, so the boost cannot leave the shunt on, and the comparator is off at
* the precise level, so it leaves that loop's margin alone.
* reference: VREF through 1 us of low-pass. VREF rose 35 mV on a 0.4 V step of
* VOUT, which delayed the comparator by 0.15 V of VOUT.
xrvs VREF vref_slow VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xcvs vref_slow VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=1
* tail: 22 NBIAS units, 0.26 uA at tt, which with the amplifier's 12 nA keeps the
* driver's idle draw under 0.3 uA
xmbtail btail NBIAS btail_switch VSS sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
* tail switch: cuts the tail until REF_OK. The comparator is held off until then,
* and its tail drew 0.24 uA of the 1 uA at the clamp's onset (onset bench,
* ff_hot, schematic). The switch sits under the tail because the tail's drain
* rests 9 to 33 mV above VSS, and it drops under 0.2 mV (same bench, schematic).
xmbsw btail_switch REF_OK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair and mirror: small, so that fire carries about 5 fF and the comparator
* swings within 0.1 us of its crossing; 4 um2 each for a 10 mV spread of the
* firing level at VOUT
xmbin1 bmirror vref_slow btail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbin2 fire tap_low btail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbld1 bmirror bmirror VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbld2 fire bmirror VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver: pfet_01v8_lvt W/L 0.42, near 10 uA with fire at VSS; a small gate
* keeps the comparator quick
xmboost cgate fire VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hold the comparator off until REF_OK: VREF is still low during start-up, so
* the comparator would fire and the shunt would take the chain's current
xmbhold fire REF_OK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disable
xmdis gate DIS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference-free clamp, armed until the precise loop has taken its current
* arm: NOR of handed and DIS from VOUT, nothing static
xmpa1 armp handed VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa2 arm DIS armp VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna1 arm handed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna2 arm DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense stack: a pfet_01v8 and an nfet_01v8 diode at L 1, 1.38, 1.53 and 1.63 V
* at 100 nA/um (ff_hot, tt, ss_cold tables) and under 10 nA at 1.1 V at ff_hot
xmsp sense sense VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn sense sense stack VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmarm stack arm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror: ten times the stack current into 1 Mohm, so the clamp's gate reaches
* 0.95 V with 95 nA in the stack
xmcm cgate sense VOUT VOUT sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcg cgate VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* proportional path as in the precise loop; 1 Mohm drains what it couples during
* start-up, about 0.1 uA at a 0.06 V/us slope
xccff VOUT cgate sky130_fd_pr__cap_mim_m3_1 w=28 l=28 m=1
* clamp shunt: same device as the precise loop's shunt
xmclamp VOUT cgate VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6

* settle check
* REF_OK rises on a timer, and after a fast start VREF is then still up to 75%
* high (handover bench) and settles over 15 to 25 us. A precise loop handed
* over on that VREF regulates to 3.8 times it, and under a light load VOUT ran
* to 2.1 V. So the handover waits until VREF and a copy of it lagged by 4 to
* 6.5 us have stayed within 18 to 27 mV of each other for 6 to 8 us, which
* passes a slope of VREF only under about 3 to 7 mV/us. Once that has
* happened it holds until REF_OK falls, so a later step of VREF leaves the
* loop alone.
* lag: 5 Mohm of res_high_po into 1 pF and the pair's gate, 4.1, 5.3 and 6.5 us
* to 63% of a step at ff_hot, tt and ss_cold (plain ngspice, schematic)
xrkl VREF vlag VSS sky130_fd_pr__res_high_po w=0.35 l=5000
xckl vlag VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
* lag reset: vlag is held on VREF until REF_OK, so the check starts from zero
* difference and reads VREF's slope alone. Left free, vlag lagged VREF's
* overshoot by 0.3 V and then crossed it, and a slow crossing stays inside the
* window for longer than the timer.
xmklr VREF notready vlag VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bias: one NBIAS unit into a pfet diode until the timer below has tripped,
* and then a trickle of about a fifth of a unit. The onset bench counts the
* check's draw with the clamp's while REF_OK is low: at one unit the clamp's
* 1 uA onset reads 1.156 V at ff_hot against at least 1.1 V, and two units,
* which drew about 0.2 uA there, left 1.073 V. The trickle adds under
* 20 nA to the quiescent draw and takes that little from the precise shunt,
* whose phase margin at 1 uA and 1 nF falls with every nA it gives up
* (limiter_loop bench).
* Cutting the tail outright pulled VREF 1% low at the handover through the
* pair's gates. DIS turns it off.
xmkdp disb DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkdn disb DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkbn sbias NBIAS kbias VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkbw kbias quietb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkbt sbias NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkbp sbias sbias VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkbo sbias disb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tail: twice the diode, 24 nA at tt
xmkt stail sbias VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: pfet_01v8_lvt at 0.38 nA/um, gm/ID 23 (tt table, L 4), which keeps the
* tail in saturation with VOUT near 0.9 V at ss_cold. 128 um2 each, and wells
* on the common source as in the READY comparator.
xmka fa VREF stail stail sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmkb fb vlag stail stail sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* loads: diodes on both sides, so that both pair devices see the same drain
* voltage. nfet_01v8_lvt at 1.5 nA/um, gm/ID 29 (tt table, L 4).
xmkfa1 fa fa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkfa2 fa fa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkfb1 fb fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkfb2 fb fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copies of each side into pfet diodes, L 8 for output resistance. W 2 um: these
* gates start at VOUT and charge at the copy's few nA, and at W 8 um they
* took over 20 us to bias at ss_cold (handover bench, light run, plain ngspice)
xmkca1 pa fa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkca2 pa fa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkcb1 pb fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkcb2 pb fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkpa pa pa VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkpb pb pb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* both diodes held at VOUT under DIS: left to their own falling current they still
* drew about 38 nA from VOUT 3.6 us after DIS at ff_hot (leakage bench)
xmkpu pa disb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkpv pb disb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* window: aok is high while twice side a's current outweighs side b's, and bok
* while twice b's outweighs a's, so both are high only while VREF and vlag
* differ by less than n VT ln 2. Each is pulled up by the slow pfet copy and
* down by the fast nfet copy, so an output whose comparator has not yet biased
* reads not calm. With NOR outputs that read calm, the unbiased comparator let
* the timer run with VREF 0.11 V over vlag in the whole macro's start at -5 dBm
* (ss_cold, extracted core, signoff sim at commit eb2c43c), which handed over
* with VREF 5% high.
* Half-widths 18, 21 and 27 mV at ss_cold (VOUT 1.0 V), tt (1.2 V) and ff_hot
* (1.9 V) with one NBIAS unit of 12 nA (DC sweep, schematic, plain ngspice).
* Over 24 mismatch samples at each of these and at ss_cold with VOUT 1.6 V, the
* window's centre spread by 3.1 mV (1 sigma) and every trip stayed 8.4 mV or
* more from zero (12.1 mV or more except at ss_cold with VOUT 1.0 V).
xmkoap aok pa VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkoan1 aok fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkoan2 aok fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkobp bok pb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkobn1 bok fa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkobn2 bok fa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* floor: about a tenth of an NBIAS unit holds each output low while both
* copies are still off. Left floating, both sat near 0.85 V at REF_OK, which
* the NAND below read as calm. Two devices in series left their middle node
* floating before NBIAS was up, and RF ripple pumped it to 3.0 V over VSS
* (overload bench, ss_cold, CI run of commit 2b56699).
xmkoat aok NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkobt bok NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* outputs held low under DIS
xmkux aok DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkdx bok DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* settling: low while REF_OK is high and either both outputs are or the timer
* has tripped, so the tripped timer holds itself whatever the outputs do.
* Outputs that steady held low fed back against the timer, and with 100 uA
* into 1 nF at ff_hot (limiter_loop's deck, 1 ms from zero) the timer stopped
* half tripped with the clamp armed.
xmkhp1 settling REF_OK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkhp2 hpok aok VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkhp3 hpok bok VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkhp4 settling steady hpok VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkhn1 settling REF_OK sh1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkhn2 sh1 aok sh2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkhn3 sh2 bok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkhn4 sh1 steady VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* timer: quiet charges through 8 Mohm into 1.15 pF while settling is low, 5.7
* to 7.9 us to the inverter's trip over the corners (handover bench), and is
* cleared while settling is high until it has tripped. REF_OK low clears it at
* any time. Both switches are off while it is cleared, so it draws nothing then.
xmkqs quiettop settling VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkqk quiettop quietb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrkq quiettop quiet VSS sky130_fd_pr__res_high_po w=0.35 l=8000
xckq quiet VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m=1
xmkqc quiet settling qclear VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkqg qclear quietb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkqn quiet notready VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverters: long channels limit the crowbar current while quiet crosses the trip
xmkip quietb quiet VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkin quietb quiet VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmksp steady quietb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmksn steady quietb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* waiting: NAND of REF_OK and steady; it holds the precise gate, the tie and the
* latch below
xmkwp1 waiting REF_OK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkwp2 waiting steady VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkwn1 waiting REF_OK wmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkwn2 wmid steady VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* handover to the precise loop
* Once waiting is low, the clamp's sense also charges the precise shunt's gate,
* ten times its stack current, so the precise shunt takes the clamp's current
* at the clamp's level and the clamp's own gate drains. The clamp is disarmed
* only then. Disarming it at once left the precise gate at VSS and VOUT ran
* to 2.3 V. The amplifier then walks VOUT up to the precise level at about
* 5 mV/us, the rate at which its 12 nA pulls the gate against 2.3 pF.
xmtsw tietop waiting VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtie gate sense tietop VOUT sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* handover check: the clamp's replica at 1/100 against the precise shunt's at
* 1/200 and 16 NBIAS units, so the check passes once the precise shunt carries
* twice the clamp's current, or at once if the clamp carries under about 20 uA.
* The chain's spare current at -12 dBm is a few uA, and there the handover
* follows the settle check at once.
xmqc cmirror cgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqd cmirror cmirror VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqm clamped cmirror VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp clamped gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqe clamped NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* held low under DIS, where NBIAS is down and clamped would float
xmqx clamped DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverter: long channels limit the crowbar current while clamped is midway
xmqip taken clamped VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmqin taken clamped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* handed latch: set by REF_OK, steady and the check, cleared while waiting is
* high, so the clamp does not re-arm when the precise shunt goes idle. Weak lvt
* pfets at L 4 let the set and clear devices overpower the latch.
xmhs1 handedb REF_OK hset VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhs2 hset taken hsteady VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhs3 hsteady steady VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhc handed waiting VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp1 handed handedb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhn1 handed handedb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp2 handedb handed VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhn2 handedb handed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* test-mode clamp
* DIS opens the precise loop and the clamp, and a tester may leave RF on, so
* this weak clamp is armed by DIS itself. It needs no reference, and it must
* draw under 10 nA at VOUT of 1.2 V at ff_hot for the leakage screen while
* sinking the chain's few uA at -12 dBm under 1.9 V at ss_cold. A plain stack
* mirrored into a shunt was too soft for both, so its copy is turned into a
* gate voltage on 5 Mohm, which sets a knee of about 25 mV from 1 to 20 uA.
* stack: pfet_01v8 and nfet_01v8 diodes at W 0.42 um, L 16 um, 0.35 nA at ss_cold
* and under 2 nA at ff_hot at 1.2 V (DC sweep, schematic)
xmwp wsense wsense VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmwn wsense wsense wstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmwa wstack DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* copy: four devices of the stack's own size, since W 1.68 um copies less than
* four times through the narrow-width shift. On 20 Mohm at 1:1 the resistor's
* own capacitance made the clamp a few microseconds slow, and VOUT passed 2.0 V
* on a 4 uA step at ss_cold.
xmwm1 wgate wsense VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmwm2 wgate wsense VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmwm3 wgate wsense VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmwm4 wgate wsense VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrwg wgate VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5000
* proportional path: without it the clamp relaxed between 1.2 and 1.92 V on a
* 20 uA step at ss_cold
xcwg VOUT wgate sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
* hold the gate at VSS while DIS is low, so that the coupling cannot lift it in
* a start-up
xmwdp wdisb DIS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmwdn wdisb DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmwh wgate wdisb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* shunt: 20 uA near 0.8 V of gate (nfet_01v8, ss_cold table, L 0.15)
xmws VOUT wgate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* port shunt driver: replicas of both shunts at 1/200 of their current, mirrored
* four times into 3 Mohm, so the port shunt starts to conduct once the shunts
* carry about 25 uA and PORT_GATE reaches VOUT near 50 uA
xmrp replica gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrc replica cgate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrd replica replica VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmro PORT_GATE replica VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpg PORT_GATE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3000

.ends limiter
