Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures are from the schematic, at the typical corner unless an
entry names another, from the bench or the plain ngspice run that it names.
Once igr_core was drawn, every field bench ran on its extraction with the
other blocks on the schematic, and the entries from then on give figures of
those runs.

Chain and multiplier
--------------------

Gate levels lagged their sources at start-up
   With a stack of two back-to-back pfet pairs as gate bias, a start-up from
   zero at -12 dBm left every gate 0.5 to 0.6 V below its source, because the
   stack is gigaohms and never conducted at that swing. The bare chain stalled
   near 1.05 V after 8 us. One pair conducts symmetrically once it sees about
   1 V, so the gates recover within a few microseconds, and the same chain
   reached 2.9 V by 8 us. The bias is now one pair.

Bare chain swung between -0.6 and 3 V
   A 60 us run of the bare chain (IPVM and igr_core, 10 pF, 2 uA, -12 dBm,
   tt) never settled. VOUT rose to 3.0 V and then fell at the 0.2 V/us that
   2 uA takes from 10 pF, to -0.6 V, and started again about 27 us later.
   The gates kept their charge while their sources fell (g4 at 1.25 V with
   its source at 0.38 V), so the devices conducted backwards. The pfet_01v8
   pair conducts only near 1 V. A pair of pfet_01v8_lvt at L 0.35 um held
   each nfet's gate within 9 mV of its source, and the same chain settled at
   2.92 V within 3 us, but the pairs then took 2.4% of the port power at
   ff_hot. At L 1 um the loss was flat over the corners, but the bare chain
   collapsed from its settled level at tt and, in a 20 us run, at ss_cold.
   ``tools/pair_sweep.py`` shows why: at 1.1 V of RF the short pair conducts
   two to three times as much as the long one, and that is the swing a gate
   sees once it starts to lag. The pairs are now L 0.4 um, which settles the
   bare chain at tt and takes 0.10% of the port power at tt and 1.37% at
   ff_hot in the sensitivity bench. The bare chain at ss_cold was not run
   again with them.

Secondary swing split unevenly
   The secondary drives four gates from GN and two from GP. With a floating
   secondary, GN swung 0.74 V peak to peak against 1.69 V on GP. The secondary
   is now split with its centre tap grounded for RF through 0.46 pF, and both
   ends swing alike.

Top pfet drops more than the nfets
   pfet_01v8 needs about 0.8 V of VSG at 1 nA/um, so at a 0.5 V port swing the
   node below it sat 0.3 V above VOUT. At the operating point the boosted
   swing gives it 0.86 V of VSG and it conducts. No change was made, but this
   device sets the chain's low-power limit.

IPVM inductance
   An in-phase gain of 2 with a loss near a tenth of the port power needs L1
   of about 150 nH at 30 fF of secondary load, far above an on-chip winding.
   The multiplier stays a model outside the drawn core, as the specification
   allows, and its value is recorded here for the layout work.

IPVM loss over budget
   The windings take 32 to 45% of the port power against the plan's 12%. The
   port resistance is about 4 kohm, twice the plan's, and the secondary
   carries about 40 fF (six 25 fF couplers in series with 6 fF gates, and
   wiring). The loss scales with both. It also leaves the IGR chain with a
   lower port resistance than the diode-connected chain on its own match, so
   at -12 dBm into 2 uA the diode-connected chain reaches a higher VOUT and
   the gate-boost gain is below 1.

   The plan's own estimate of the loss share, R_p A^2 w C_sec / Q, gives 12%
   at 2 kohm and 30 fF, and 29 to 33% at the 4.3 to 4.9 kohm and 40 fF that
   the sensitivity bench now shows, close to the 30 to 37% measured. With
   a gain A of 2 and a Q of 15, 12% at this port needs C_sec under about
   16 fF. Three attempts, all in the sensitivity bench at tt:

   1. The IPVM's windings four times larger (recorded under the gate-boost
      gain): the loss fell, but the secondary then resonates with its load
      under 915 MHz, the gates swing out of phase and the efficiency fell
      under 8%.
   2. The product board matched again on the drawn core: the port fell from
      7.14 to 4.28 kohm and the loss from 54.0 to 31.8% (extracted, commit
      55ea6d6; 37.3% at ss_cold, 29.7% at ff_hot).
   3. Rectifiers at half width (W 1.5, pfet 3.75) and C_C at half area, which
      halves the gates' part of C_sec: VOUT fell to 0.49 V and was still
      moving after twelve windows, against 1.51 V for the schematic as built
      on the same board (schematic, plain copies of the tree).

   The row stays open at 29.7 to 37.3%.

Reference output too slow for start-up
   VREF took 8.7 us to settle at tt and 15.5 us at ss_cold, with about
   11 Mohm of res_high_po and 0.44 pF on its node. Scaling the whole core by
   four made the start-up kick slower (12.6 us). Scaling only the output
   branch by four settles VREF in 4.2 us at tt, and the REF_OK timer shrinks
   from 0.2 pF to 60 fF with it.

Diode-connected chain gave nothing on the shared match
   On the IGR chain's match the comparison chain could not deliver 2 uA at
   any VOUT, because its port resistance is near 13 kohm where the IGR's is
   near 3.5 kohm. It first had its own match of 140 nH and 0.186 pF, chosen
   at a 1.0 V drive, where its port settled near 76 kohm.

Gate-boost gain under 1
   Each comparison chain now sits on the conjugate match of its own port at
   its own operating point, found by ``tools/find_match.py`` at tt. With the
   L 0.4 pairs the boost bench gives 2.94 V against 5.53 V, a gain of 0.533.
   The diode-connected chain's port is 72 kohm against 5.2 kohm, so at the
   same delivered power it swings about 3.7 times as far, and it still wins
   after its steep match loses 60% of the available power in the inductor
   (22% for the gate-boosted chain). The IPVM's windings take about 35% of the
   gate-boosted chain's port power. At this operating point both chains run
   at several volts, where the port swing and not the threshold limits them.
   The row stays open; its figure as built is 0.526, after both matches were
   found again (below).

Three attempts at a gate-boost gain of 1.5
   Each attempt changed the bare gate-boosted chain of the boost bench, found
   its own conjugate match again with ``tools/find_match.py`` at tt (plain
   ngspice, -12 dBm into 2 uA) and compared it with the diode-connected chain
   at 5.53 V. The figures are from the schematic.

   1. Each nfet gate biased to its anode instead of its cathode: 2.93 V on
      96 nH and 0.475 pF, a gain of 0.53. The port resistance rose from 5.2
      to 8.4 kohm, but the gates sit one stage voltage lower.
   2. The IPVM's windings four times larger (600 nH a winding), gates on
      their cathodes: 3.18 V on 88 nH and 0.31 pF, a gain of 0.58.
   3. Both together: 6.17 V on 157 nH and 0.168 pF with a port of 30 kohm, a
      gain of 1.12. In the macro the same chain fell to 0.44 V in the
      efficiency bench (-5 dBm into 20 kohm) on the product's match and to
      0.72 V on its own match, after five windows at tt, against 1.1 V as
      built, so the efficiency would fall from 19% to under 8%. It was not
      taken into the product.

   The row stays open at 0.526 as built (boost bench at tt once both matches
   were found again, below; 1.12 at best, with attempt 3). Both
   bare chains run at several volts at this operating point, where the port
   swing and not the threshold limits them, so the diode-connected chain
   keeps most of the gate boost's advantage.

Diode-connected chain settled late
   The diode-connected chain has a time constant near 8 us on its own match.
   The window loop and the match search both passed it at 5.35 V with a drift
   just under 0.1% per 200 cycles, while a 40 us run showed it still rising
   to 5.56 V. The search was run again from 5.56 V, and the boost bench now
   starts that chain at 5.53 V, where it settles with 0.02% of drift.

Benches
-------

Precharge drove the limiter hard on
   A window precharged above the limiter's onset starts from an operating
   point with the shunt fully on. VOUT fell from 2.27 to 0.05 V within the
   window and never recovered. Carrying the shunt gate's level from window to
   window helped at first, and the continuous windows below replaced both.

Secant on the precharge wandered
   The first window loop paired each slope with the precharge, not with the
   VOUT at which it was measured, and walked out of range on the weak diode
   chain. The loop now keeps a bracket and takes a secant on the measured VOUT
   and slope.

Device currents vanished after reset
   ngspice drops saved device currents (``@r1[i]``, ``@m...[id]``) after
   ``reset``, and wrote a flat record for them. Each window now saves again
   before its transient.

Restarted windows never settled
   Each window restarted from an operating point. At -5 dBm every restart
   began with a 30 to 70 mV dip while the RF ramped and the match's tank
   filled, and the limiter, whose amplifier slews its shunt gate from a 12 nA
   tail, could not follow from an operating point at all. The windows are now
   one transient, stopped at each window's end. VOUT alone is charged toward
   its estimated level through a bench current source, at half the estimated
   step, and not at all once its drift is under 0.3%, because a nudge at the
   end disturbed it by more than the drift limit.

Leakage read while the reference discharged
   The leakage bench first measured 1.1 to 1.3 us into the run, 0.2 us after
   step 37, and read 315 nA at ff_hot. A bench with a meter on each block
   showed the disabled reference still discharging its nodes (246 nA, and
   90 nA a microsecond later). The bench now runs to 5 us and measures over
   the last 0.5 us, where it reads 57.5 nA.

Stress set by a wire estimate
   The first stress figure, 4.1 V, came from a plain capacitor that stands
   for the wiring of a gate net to substrate. Such estimates sit over field
   oxide and carry no rating, so the stress figure now takes the kit's
   devices alone, the well junctions included.

Bench figures lost across runs
   The overload deck took the maximum of both runs after ``reset``, which
   starts a new plot, so the first run's value was gone. Each run now prints
   its own ``vout_max``. The leakage deck used ``{vdd}`` inside ``.control``,
   where it is not substituted, and now reads VDDT from the run.

Dead start that was not dead
   The overload bench's second run used ``uic``, which takes the deck's
   ``.ic`` lines as well, so it started with VOUT at 1.7 V and the chain
   precharged, and only the housekeeping nodes at zero. The figures it gave
   as a start from zero (2.37 V at tt and 2.36 V at ff_hot) came from that
   state. The bench now sets the precharge to zero with ``alterparam`` before
   that run, and a dead macro reaches 6.69 and 6.29 V there.

Start-up run out of time
   With a 25 ps step ceiling the 20 us start-up of the whole macro ran past
   its 30 minutes. A 100 ps ceiling, with the solver's error control still
   refining the conduction edges, takes 4 to 13 minutes.

Precharge of the bare chains
   The first nudges assumed 75 pF on VOUT, the macro's storage and
   decoupling. The bare chains of the boost bench carry 11 pF, so their VOUT
   swung between -1 and 17 V. Each chain now has its own nudge capacitance.

Boost bench never settled
   Both chains started far from their levels (2.0 and 0.6 V) and the
   diode-connected chain, with a time constant near 5 us, was still rising
   after eight windows. Each chain now starts at the level and node shares
   where ``tools/find_match.py`` settled it, and the bench settles in two
   windows.

Bias loss read from channel currents
   The bias pairs' loss was taken from ``@m...[id]``, which gives a channel
   current with no direction and leaves the junctions out. One pair device
   driven at +0.8 V read +0.08 uA where its terminal carried +0.84 uA, and at
   -0.8 V read +7.67 uA where it carried -7.64 uA. The field benches now copy
   each pair, drive the copy from the voltages at the pair's ends through
   0 V sources and take the loss from those currents.

Board capacitor counted as port capacitance
   The first round of the match search found no match, because the port
   current is sensed ahead of the board's capacitor, so the capacitor was
   counted in C_p. The search now takes it off.

Slow crawl at -15 dBm
   At -15 dBm VOUT crawled up by 0.2 to 0.3% a window for eight windows, from
   1.2 V and again from 1.7 V, inside the band where the loop stops nudging.
   That bench now starts at 1.72 V and nudges until the drift limit itself,
   and it settled in two windows at 1.684 V at tt and 1.707 V at ff_hot. At
   ss_cold the nudges overshoot and VOUT swings about 1.25 V for eight
   windows, because each nudge assumes 75 pF on VOUT where the macro carries
   nearer 22 pF. Sizing the nudge from the real capacitance is the deeper fix
   and is still open; it moves every field bench.

Slow creep under the limiter at ss_cold
   At ss_cold the limiter's amplifier integrates its shunt gate so slowly
   that VOUT crept by 0.15% per window for eight windows. The run that kept
   the last nudges off settled at 1.83 V.

Layout
------

The core is drawn by ``layout/igr_core.py`` (``make layout``) and pictured in
``doc/igr_core.png`` (``make layout-png``). The rectifiers sit in one row,
C_A above it and C_B below it in mirrored rows closed by dummy units tied to
VSS, and each gate capacitor and gate pair beside its own rectifier. The
figures below are from ``signoff sim signoff/igr_core.toml core`` on the
extracted layout unless an entry says otherwise.

Well junctions missing from the extraction
   LVS of the first drawing failed on the 21 well diodes of the schematic
   (xdw, xds and each pair's xdw), because Magic on this kit extracts a well
   junction only under a photodiode marker. A netlist of the project's own
   given through the ``extracted`` key cannot hold them either, since it must
   match the same schematic. The schematic therefore holds no well diode, and
   Magic carries each well as its area capacitance to its neighbour (120
   aF/um2): about 6.7 fF from each deep n-well to VSS, 2.4 fF across each
   p-well pocket and 0.75 fF from each pair's n-well. Sidewalls, bias
   dependence and junction leakage are lost, and the overload stress figure
   no longer judges the n-well junction of gate 5's bias pair, which was the
   worst device on the schematic. Open.

Gate nets loaded by their wiring
   The first drawing, with 21 um columns, the gate pairs under the row and
   GP, GN and the RF buses over the whole width, gave a core efficiency of
   13.3% at tt, 11.6% at ss_cold and 14.1% at ff_hot, where the chain alone
   on its schematic settled near 1.09 V at ss_cold against 0.86 V. Dropping
   the extracted capacitance to VSS of GP, GN and the six gates raised
   ss_cold from 12.1% to 15.4%, and dropping that of RFP and RFN only to
   13.3%: the IPVM's winding loss follows its secondary load, and metal costs
   about 80 aF per um of wire. The gate pairs now sit beside their gate
   capacitors, each bus ends at its last load, and the columns are 14 um,
   which gives 15.2% at tt, 13.0% at ss_cold and 16.4% at ff_hot.

Bias-loss replicas lost their subcircuit
   The first sensitivity run on the extracted core stopped on an unknown
   subcircuit pseudo_res, because the flat extraction holds no subcircuit.
   The generator now copies the schematic's pair into each deck that holds
   replicas, as bias_pair_replica.

Rectifier currents lost in the sensitivity bench
   The sensitivity run at tt on the extracted core stopped at its final
   write, because the bench saves each rectifier's drain current by its
   schematic name (@m.xduta.xcore.xm1...) and the extraction renames the
   devices (xm1 is X15 in that run). VOUT was then 1.719 V and still rising
   by 0.17% a window after eight windows, above the 0.1% drift limit. Open.

Boost bench on the drawn core
   Once igr_core had its layout, the boost bench stopped at once, because the
   diode-connected chain used pseudo_res, which the flat extraction does not
   hold. With its own copy of the pair it ran, but the bare gate-boosted
   chain was now the extracted core, which settled near 2.0 V where its
   precharge assumed 2.95 V, and the bench ran out of windows. The row
   compares schematics, so the boost deck now carries a renamed copy of
   igr_core's schematic. The diode-connected chain lost its well diodes and
   wire estimates, as igr_core's schematic did for LVS, and both matches were
   found again: 76.8 nH and 0.569 pF at 2.93 V, and 205.5 nH and 0.137 pF at
   5.51 V. The bench then settled in three windows at a gain of 0.526 (tt).

Gates still drifting when VOUT had settled
   The field benches stopped on VOUT alone. With every gate's mean judged as
   well, the sensitivity bench at tt ended eight windows with VOUT drifting
   0.03% but gate g6 drifting 0.73% of VOUT per 200 cycles, and n5, g5 and g6
   still rising together by about 10 mV per 200 cycles. The gates settle
   through their bias pairs with a time constant near 1800 cycles at tt, and
   much longer at ss_cold, where the bare core's g1 and g6 still moved by
   0.1 to 0.25% of VOUT after twelve windows. Three ways to speed the gates up
   inside the bench did not work and were removed: holding each gate through
   100 kohm at the level its window's thirds extrapolated to; holding every
   slow node of the chain the same way; and carrying each node's drift over
   the 1800-cycle time constant. The gates moved back within the next window
   each time. What does work is a start near the settled level: the
   efficiency and core benches start from the shares where the efficiency
   bench ended at tt, and the efficiency bench then settled VOUT and every
   gate in four windows at tt. The loop
   now runs up to twelve windows, stops only when VOUT and every gate drift
   under 0.7 of the limit (the loop's two-half estimate differs from the
   post's line fit), and the worst gate drift is a figure with its own rows
   (sensitivity_gate_drift, efficiency_gate_drift, core_gate_drift). VOUT's
   figures are judged by the specification's rule on VOUT alone. Open: the
   gates at ss_cold.

Detector bench too long for its samples
   With the brown-out cases, the dead starts into held levels and the fast
   edges in one deck, one sample of the detector bench took over two minutes
   of CPU, and the 30 samples of each corner would have taken an hour of
   CI. The threshold ramp stays in ``detector``, which the locked rows
   judge, and the other cases moved to ``detector_events``. Its brown-out
   row runs 30 samples at ss_cold alone, where the slowest comparator and
   the lowest threshold meet.

Drawn core does not start from zero
   After the merge the startup bench (extracted core) left VOUT at 0.27 V
   at tt, 0.02 V at ss_cold and 0.61 V at ff_hot after 20 us. Runs of 4 us
   at tt separate the parts: the extracted core reached 0.054 V, the same
   macro with the core's schematic 0.79 V, and with the schematic that still
   held the well diodes 0.67 V. The reference and detector of the first pass
   gave the same 0.054 V, and leaving out the port shunt (with the
   limiter's earlier 1.6 pF) raised it to 0.17 V. The extracted core runs
   from a precharge in every field bench, so the fault lies in how it starts
   from zero.

   The cause was the board. The extraction adds about 70 fF across the port
   (the pump capacitors' bottom plates to the substrate and their fringe to
   the chain's nodes), and the board (72.5 nH, 0.566 pF) had been matched to
   the schematic. In the sensitivity bench at tt the port showed 7.14 kohm
   and 2.4 dB of mismatch. 4 us runs at tt with a smaller board capacitor
   reached 0.39, 0.67 and 0.85 V (0.53, 0.50 and 0.46 pF) against 0.054 V.
   The board is now the conjugate match of the whole macro on the drawn
   core's extraction, found by ``tools/find_match.py macro`` at ss_cold
   (76.05 nH, 0.466 pF). A first step at 89.3 nH and 0.416 pF, from the
   port seen at tt, already gave READY after 10.3, 17.6 and 7.7 us at tt,
   ss_cold and ff_hot in the startup bench.

Leakage screen doubled after the merge
   The leakage bench read 128.6 nA at ff_hot (127.5 nA with the core's
   schematic) after the reference, detector and limiter were merged, where
   the limiter's own branch gave 57.3 nA and the disabled housekeeping draws
   15.4 nA. A copy of the leakage bench with a 0 V source in each block's
   VOUT pin gives 70.8 nA in the detector, 37.7 nA in the reference,
   14.0 nA in the chain and 5.8 nA in the limiter at ff_hot. With DIS high
   the detector's pbias node was left to the leakage under it and sat
   0.14 V under VOUT, so its W 20 tail and its feed conducted. A pfet on
   DIS's inverse now holds pbias at VOUT while DIS is high, and the leakage
   bench gives 65.2 nA at ff_hot. Once the reference's mirrors grew to four
   times their area for the threshold spread, the screen read 119.2 nA, of
   which the reference drew 85.7 nA with its mirror gates left floating.
   They are now held at VOUT under DIS as well, and the leakage bench gives
   37.7 nA at ff_hot (commit ca8be92).

Stress moved into the reference
   In the overload bench's start from zero the worst stress was 4.79 V at
   tt across source and body of xmln1 in the reference's low-VOUT stack,
   and the test mux saw 2.33 to 2.38 V from the stage nodes. xmln1 and xmln2
   were two nfets of L 15 in series, both gated by VOUT, and the node
   between them had no other path. It rose smoothly to 4.75 V at 0.4 us,
   while VOUT was 0.57 V and every neighbour lay lower, and fell back once
   VOUT turned the lower nfet on, so the model pushed it there through an
   off channel. The pair is now one nfet of L 18. L 19 and 20 fail the
   kit's parameter check at ss_cold (negative pclm), and at L 20 the onset
   and sensitivity benches found no operating point there.

Clamp onset under 1.1 V at ff_hot
   After the merge the onset bench gave 1.036 V at ff_hot for 1 uA in the
   clamp, where the limiter's own branch gave 1.222 V, and 5 of the 30
   samples there gave no onset inside the ramp. The bench reads all that the
   limiter and its reference draw from VOUT, and a plain ngspice run of its
   deck with a 0 V source in each branch split the 0.98 uA at 1.0 V (ff_hot)
   into 0.63 uA in the reference, 0.24 uA in the boost comparator's tail,
   61 nA in the divider and 17 nA in the clamp's own stack, mirror and
   shunt. The clamp's sense was not the cause. The comparator is held off
   until REF_OK, so a switch under its tail now cuts the tail until then.
   The onset bench gives 1.218, 1.433 and 1.576 V at ff_hot, tt and
   ss_cold, and 1.203 to 1.230, 1.424 to 1.443 and 1.569 to 1.587 V over
   the 30 samples of each. The precise level and the clamp's own current
   from 1.8 to 1.9 V are unchanged.

Reference without an operating point at ss_cold
   With the reference's low-VOUT stack on one nfet_01v8 of W 0.42 um and L
   20 um, the onset bench found no operating point at ss_cold and the
   limiter_loop bench ran past its time limit there. The kit's ss model of
   that device has a negative Pclm at L of 19 um and above. ngspice stops on
   it unless model checks are off, as they are in the benches, and the
   reference then solved to NaN. The nfet is now at L 18 um, and both
   benches run at ss_cold.

Test mux stressed by the stage swing
   Once the reference's floating node was gone, the overload bench's worst
   device was the mux's S1 switch, 2.17 to 2.58 V from drain to source and
   from source to body over the corners, because S1 and S2 carry their
   stage's RF swing and ATEST sits at VSS in the field. Each of them now
   reaches its switches through 200 kohm and 0.5 pF, which pass the DC that
   the tester reads and leave the RF a 100 ns time constant. The tester's
   10 pF on ATEST settles through them in about 15 us, so steps 1 and 2 of
   the testmode bench last 16 us, and ATEST reads S1 and S2 within 0.2 and
   0.4 mV there (tt).

Stress at +10 dBm set by the port swing
   Three steps bear on overload_stress, each run in the overload bench. The
   reference's low-VOUT stack as one nfet took the worst stress from 4.79 V
   to the test mux's 2.17 to 2.58 V. The mux's stage filters then left the
   chain's own devices as the worst: m4 from drain to gate, 2.255 V at
   ss_cold, which is overload_gate_cathode itself, and gate 6's coupling
   capacitor at some crossings. The clamp, the boost comparator (five
   attempts, under Peak after a step from just under the precise level)
   and the port shunt bound VOUT, but the port still swings 1.4 to 1.6 V
   differential before the shunts take the chain's current, and the IPVM
   doubles that swing at the gates. A port shunt driven from the port's own
   swing, rather than from the shunts' gates, is the step left. Open.

Window loop held VOUT under the limiter's level
   On the new board the sensitivity bench at ss_cold ended its twelve
   windows at 1.780 V, still rising by 0.45% per 200 cycles, and VOUT moved
   by under 1 mV a window. In window 3 VOUT dipped by 2.9% while the
   limiter engaged, so the loop's bracket took 1.712 V as its upper end, and
   every later nudge aimed at the middle of an inverted bracket, under VOUT.
   A level that crosses one end of the bracket now clears that end.

Field benches started from the old board's shares
   After the board was matched again, the core bench's gates drifted 0.287%
   per 200 cycles at tt, where they had settled before, and the efficiency
   bench's 0.113% at ss_cold, because both started from the shares of the
   old board's efficiency run (0.97 V) and the chains now settle near 1.08
   and 1.15 V. Each now starts from the shares where it ended on the new
   board (tools/field_shares.py): the efficiency bench's gates drift 0.046
   to 0.068% and the core bench's 0.094% at tt (extracted, commit d22a249).

Sensitivity bench started at its own level
   Started at 1.74 V with the shares where its runs on the product board
   had ended (tools/field_shares.py), the sensitivity bench no longer
   settled at tt or ss_cold: VOUT rose by about 1% a window and fell by 3
   to 13% every few windows, as the boost comparator fired above the
   precise level and emptied VOUT through the clamp. From 1.6 V and the
   generic shares VOUT reaches the precise level from below and settles
   (1.745 V at tt, 1.800 V at ss_cold), so the bench keeps that start. The
   gates then start far from their levels, which is why
   sensitivity_gate_drift stays open (0.42% at tt and 0.28% at ss_cold).

Bench time-outs under a loaded machine
   With twelve windows the sensitivity and efficiency benches take about 14
   minutes of CPU, and with seven runs sharing the machine four of them were
   stopped at their 30-minute limit after five or six windows. Their limit is
   60 minutes now, and 90 minutes for the overload and start-up benches,
   which took 21 to 31 minutes of CPU. The limit is wall time, so it must leave room for a
   machine whose every core is busy.

Decoupling on the wrong pin
   The decoupling was written with VOUT on the drain of an off nfet, so VOUT
   carried about 11 pF of junction and overlap instead of 60 pF. Its gate is
   on VOUT now. ``tools/vout_cap.py`` (plain ngspice, RF off) finds 55 to
   57 pF on the macro's VOUT from 0.9 to 1.8 V at every corner, and 38 to
   43 pF at 0.5 V. The window loop's nudge assumed 75 pF where about 22 pF
   was there. It now assumes 66 pF, the storage included. The design review
   (row F1) records the case that showed it: at -18 dBm one nudge took VOUT
   from 1.51 to 0.07 V. The start-up at tt (``startup`` bench) went from
   12.5 to 16.6 us with the larger capacitance.

Reverse currents that always read zero
   ``@m...[id]`` follows the device's own source and drain, which swap when
   a rectifier conducts backwards, so every reverse peak read 0. In
   ``tests/cases/reverse.cir`` one rectifier nfet is swept from forward to
   reverse over 1 ms. Its anode's series source reads +188 to -31 uA, while
   ``@m...[id]`` reads 32.5 uA at the start and 0 for the rest of the
   sweep. The sensitivity bench now copies each rectifier, drives the copy's
   four pins from the real device's nodes and reads the anode current from a
   0 V source in series, as for the bias pairs. ``tests/test_reverse.py``
   must see a negative current in reverse.

Housekeeping
------------

Start-up deadlock of the reference
   The kick pulled only the mirror gate, while the cascode bias, which comes
   from NBIAS, stayed off. The kick now pulls the cascode bias low too.

Half-started reference
   A follower from the kick node onto NBIAS settled at a low current, because
   the kick's own pull-down fought it. The kick now drives the mirror gate.

Runaway at 70 C
   The short lvt start-up pull-up leaked microamperes, held the kick on and
   drew 1 to 5 uA. It is now W 0.42 um, L 1 um.

Leakage when disabled
   lvt pfets at L 0.35 um leak 180 nA/um when off at ff_hot. Every pfet that is
   off in normal use now has L of 2 um or more.

VREF moved 43 mV over VOUT
   The mirrors' output conductance let VREF follow VOUT. Cascodes biased by a
   long weak diode (L 16 um) cut it to about 4 mV.

VREF settled slowly
   res_high_po carries 0.106 fF/um2 to substrate, about 0.3 pF on VREF, plus
   the diode's gate. The currents were doubled and the diode shrunk.

REF_OK glitch at power-up
   The second inverter of the timer was faster than the first. REF_OK is now
   held low while the kick is high.

False READY at VOUT of 0.8 V
   The timer ended before VREF had settled. The timer capacitor is now 0.2 pF.

Comparator tripped late
   A sizing mismatch in the second stage and a slow first stage moved the trip
   20 to 30 mV. The second stage's ratio now matches, with a four-unit tail
   and a small gate.

2.5 uA drawn when disabled
   The comparator's second stage fought its own disable pull-down. A pfet now
   turns the second stage off.

REF_OK late at ss_cold
   In a plain ngspice run of the reference and detector with VOUT rising to
   2.0 V with a time constant of 4 us, REF_OK rose at 12.1 us at tt and 20.3 us
   at ss_cold. The kick was pulled up only by leakage and let go through two
   stacked minimum nfets, so at ss_cold it stayed near 0.3 V for 10 us after the
   core had started and kept the timer cleared, and the timer itself ran on half
   an NBIAS unit. The kick is now pulled up by three long lvt pfets whose gates
   are on NBIAS, released by a wide lvt nfet, and the timer charges 0.5 pF
   through 8 Mohm of res_high_po once the kick has let go. The same run now gives
   REF_OK at 7.0 us at tt, 8.2 us at ss_cold and 5.9 us at ff_hot, with VREF
   within 1% of its final value. In the start-up bench (-12 dBm from zero, the
   60 pF decoupling as built) READY now rises at 10.2 us at tt and 14.7 us at
   ss_cold, with VOUT at 1.41 and 1.27 V.

Reference mismatch
   Over 20 seeds at tt (plain ngspice, VOUT 1.2 V) VREF had a sigma of 3.78%,
   set mostly by the weak-inversion pfet mirrors of the core and the output.
   82 mV of res_high_po under each mirror source brought it to 0.99%. That
   slowed the mirror gate (about 1.5 pF) so much that VREF was still 14% high
   5 us after the core started, so the core now runs at 96 nA with the output
   at twice the core current, and the degeneration is 40 mV, which gives 1.17%
   over the same 20 seeds and keeps VREF within 1.4% over VOUT of 0.85 to 1.9 V
   and 0 to 70 C (vref bench, tt and ss_cold).

Low-VOUT stack drew 0.7 uA
   The first stack took its pfets' gate from VREF, so at VOUT 2.0 V they drew
   about 0.7 uA into the nfets. Their gate now comes from a pfet diode fed by
   one NBIAS unit, which holds their draw to a few nA at any VOUT, and falls to
   VSS through the kick or through low itself once the reference is down.

Threshold spread
   With the reference's sigma at 1.17%, the rising threshold over 30 samples
   spans 0.943 to 0.994 V at tt (detector bench). At ss_cold 26 samples span
   0.960 to 1.015 V, because the nominal sits at 0.987 V against 0.948 V at
   ff_hot, and four samples rise at 0.800 V as VOUT waits at 0.8 V at the start
   of the slow ramp, the fault of the next entry. With the new comparator and
   the divider set for 0.956 V at tt the nominal rises at 0.975 V at ss_cold
   and 0.935 V at ff_hot (detector bench, schematic). The corners alone take
   40 mV of the 70 mV window, which leaves about 15 mV either side for the
   samples' spread of about 25 mV. The second round is under Threshold
   spread at the corners, below.

READY high with VOUT held at 0.6 to 0.7 V
   In the detector bench (tt and ss_cold) a dead start into VOUT held at 0.6 V
   (tt) or 0.7 V (ss_cold) left READY high. The core runs there with too
   little headroom for VREF, the kick lets go, the timer ends and the
   comparator sees the tap above a low VREF. The bias-fed pull-up of READY does
   not help, because the core is partly biased, and the first stage has no
   headroom there. Moving the low-VOUT stack up (two pfets against three
   nfets, plain ngspice runs of the held cases) left READY high at 0.6 V at tt
   and at 0.65 to 0.75 V at ss_cold, because the stack then let go under 0.5 V
   at ss_cold and near 0.68 V at ff_hot. The stack was put back. Fixed by two
   changes. The comparator now has a pfet input pair, which keeps its tail in
   saturation with the tap low, so it holds READY low wherever the tap lies
   under VREF. REF_OK is also cleared while VREF is under the level at which an
   lvt nfet outruns 15 Mohm from VOUT (about 0.41 V at ss_cold and 0.36 V at tt),
   which a partly running core does not reach. With VOUT held at 0.3 to 0.85 V
   READY over VOUT now peaks at 0.034 at tt, 0.034 at ss_cold and 0.052 at
   ff_hot (detector bench, schematic).

READY does not follow a fast fall
   In the detector bench at tt and ss_cold READY stayed high while VOUT fell
   from 1.2 to 0.3 V at 1 V/us, so the lowest VOUT with READY high is 0.30 V
   (0.909 V at tt and 0.926 V at ss_cold at 1 V/ms). Three attempts were made
   in plain ngspice runs of the same fall at tt:

   1. Tail 0.24 uA, second-stage sink 0.15 uA, a small common-source device,
      two NBIAS units of keep-alive in each load and a 2.9 Mohm divider with
      a 60 fF speed-up capacitor. READY fell near VOUT 0.62 V. The tail node
      sat at 0.03 to 0.08 V with the tap near 0.45 V, so the tail lost its
      drain voltage and the pair starved close to the trip. The same change
      moved the slow rising threshold to 0.84 V and the hysteresis below zero.
   2. The same with a pair of W 32 um in deep weak inversion and 280 fF of
      speed-up capacitance. READY was still high at VOUT 0.60 V, and the tap
      lagged the divider's ratio (0.447 V at VOUT 0.848 V).
   3. The comparator as before with the bias-fed READY pull-up only. READY
      follows VOUT to 0.30 V, as in the first transistor run.

   The fall needs a first stage whose common mode suits a 0.45 V input at VOUT
   near 0.9 V, or a level shift of the tap and VREF, before its bias can set
   the 50 ns path.

   A second round, in plain ngspice runs of the 1 V/us fall at tt unless noted
   (READY taken at half of VOUT):

   4. A pfet_01v8_lvt pair at L 0.5 um with 0.24 uA of tail, an nfet mirror
      load, a common-source second stage of 0.19 uA, and 0.58 pF across the
      divider's top resistor with 0.2 pF under the tap. READY fell at 0.41 V.
      VREF sagged 33 mV by VOUT 0.9 V, because the mirror gate and the cascode
      bias of the reference lag VOUT, so the tap never went far under VREF.
      1 pF MOS capacitors from pgate and pcas to VOUT cut the sag to about
      25 mV with the detector connected.
   5. The tail doubled to 0.48 uA and the divider left over-compensated, so
      the tap leads VOUT's share on a fast fall. READY fell at 0.70 V. The
      first stage's output started at VSS and had to swing 0.4 V behind a
      slow mirror node.
   6. Diode loads on both sides of the pair, the tap side mirrored straight
      onto the output and the VREF side through a small pfet mirror, xctop of
      0.45 pF alone (about 0.63 of the tap's capacitance), and a NAND whose
      pfet switches once the output is 0.3 to 0.45 V under VOUT. With the
      rising threshold then centred at 0.956 V at tt, READY falls at 0.789 V
      at tt, 0.699 V at ss_cold and 0.833 V at ff_hot on the 1 V/us fall, and
      at 0.934, 0.953 and 0.914 V on the 1 V/ms fall (detector bench,
      schematic, nominal). The tap
      crosses VREF near VOUT 0.94 V at tt, so the path from the crossing to
      READY still takes about 150 ns, three times the target. Open.

Detector bench void at ss_cold
   Once the low-VOUT nfet of the reference was one device at L 20, every run
   of the detector bench at ss_cold stopped at the operating point with all
   nodes at NaN. A single nfet_01v8 of W 0.42 at ss, 0 C returns NaN near zero
   bias from L 19.5 up, and a current a thousand times too high at L 19.5
   with 10 mV across it, while L 15 to 19 behave. The nfet is now L 18.

Threshold spread at the corners
   With the comparator of the previous entries, 30 samples of the detector
   bench spanned 0.905 to 1.011 V at tt, 0.923 to 1.031 V at ss_cold and 0.883
   to 0.989 V at ff_hot (schematic). Plain ngspice runs of the same 30 seeds
   at tt, with the mismatch of all but one group of devices switched off,
   split the 21 mV sigma at VOUT into 13.6 mV from VREF (1.42%), nearly all of
   it from the core's pfet mirror, 11.5 mV from the comparator's nfet loads
   and mirrors, 9.0 mV from its pfet mirror and 6.6 mV from the input pair.
   The divider's resistors add under 1 mV. Of the 40 mV that the corners move
   the nominal, VREF takes 32 mV (0.440 V at ff_hot to 0.455 V at ss_cold),
   set by the process corner and not by temperature. Attempts, each judged by
   those 30 seeds at tt and by the 1 V/us fall of the events bench:

   1. Loads and mirrors at W 2, L 8 with the tail doubled. The comparator's
      sigma fell from 17.5 to 10 mV at VOUT, but READY fell 10 mV later on
      the fast fall at ff_hot (0.823 V). Kept, with the changes of 3 and 4.
   2. Loads, mirrors or both at L 16 gave 7.7 to 9 mV, but READY fell at
      0.63 to 0.81 V. Not kept.
   3. The input pair at W 64 gave 8.7 mV, but its gate moved the tap's
      crossing on the fast fall from VOUT 0.931 to 0.914 V. xctop raised
      from 15 to 21 um square and the tail raised to sixty units restore it,
      with 8.1 mV and READY falling at 0.845 V at tt. Kept.
   4. The reference's core mirror at W 16, L 8, four times the area at the
      same W/L, cut VREF's sigma to 0.78%, and its start-up to within 1% now
      takes 13.5 us at tt against 7.9 us (vref bench). 65 mV of degeneration
      on top gave 0.65% and 16.8 us. The first is kept.

   The corners then move the nominal by 21 mV. The divider is set for
   0.944 V at tt, and xrhys is raised to 380 because the comparator takes
   9 mV of the hysteresis back at ff_hot. With VOUT held at 0.85 V at
   ss_cold, READY then rose to 8% of VOUT, because the tail's gate, three
   times wider, held pbias up for about 15 us after REF_OK. Three copies of
   the bias branch fix it. The same branch drawn once at W 6 and W 3 moved
   the threshold 23 mV up at ff_hot, because those widths fall in other
   model bins than the W 1 unit, so the copies are made with m.

   30 samples now span 0.920 to 0.970 V at tt, 0.938 to 0.989 V at ss_cold
   and 0.914 to 0.970 V at ff_hot (detector bench, schematic), with the nominal
   at 0.944, 0.962 and 0.941 V at tt, ss_cold and ff_hot, and a hysteresis
   of 27.4, 27.1 and 22.8 mV. READY falls on the 1 V/us fall at 0.828 V at
   tt, 0.788 V at ss_cold and 0.848 V at ff_hot (detector_events bench,
   nominal), and at 0.744 to 0.823 V over the 30 samples at ss_cold. The tap
   now crosses VREF near VOUT 0.93 to 0.94 V and READY follows 94 to 143 ns
   later, so ready_down stays open. READY held low peaks at
   0.034, 0.034 and 0.052 of VOUT, as before. The quiescent draw rises from
   1.33 to 2.28 uA at tt (3.18 uA at ff_hot, where no row applies), and
   VREF spreads by 1.34, 1.42 and 1.21% (vref bench).

Test path and logic
-------------------

Unknown outputs after reset
   The reset test showed X outputs because TMODE started at 0 and never made
   an edge. The testbench now drives TMODE from X to 0, as a tester does at
   power-up.

Synthesis check
   Yosys's ``check -assert`` failed until the Liberty cells were read with
   ``read_liberty -lib``. abc also picked an lpflow cell, which is now
   excluded with ``-dont_use``.

Flip-flop missed a capture at ff_hot
   With the default reltol the transistor-level sequencer skipped steps on a
   1 ns TCLK edge at ff_hot. With reltol 1e-4 it was correct, and 1e-5 gave the
   same results. The test-mode and leakage benches set reltol 1e-4.

Buffer headroom
   pfet |Vt| is about 1 V at L of 0.35 um or more, so a pfet input pair at
   0.45 V had no headroom at VDDT of 1.62 V. The pair uses L 0.25 um.

Follower error
   The plain five-transistor follower was 35 mV off. pfet cascodes with their
   gates on VSS bring it to about 1 mV.

Converter first cut
   A single-stage amplifier could not reach the follower gate and left the
   converter about 20 mV low. It is now two stages.

Converter stability
   The two-stage converter had 42 degrees of phase margin at ff_hot. 0.8 pF of
   compensation and a wider second stage give 66 to 71 degrees.

Sink unit at ff_hot
   The unit current was 16.6% high at ff_hot. A 46.4 kohm resistor in place of
   45 kohm centres the resistor corners at about 13% either way.

Pull-down length
   At L 20 um the ss model fails its parameter check (negative pclm), so the
   level shifter's pull-downs use L 15 um.

Mux leakage
   pfet switches at L 0.15 um leak 6.5 nA/um at ff_hot. The switches use
   L 0.25 um.

Buffer kicked VREF
   Connecting ATEST in step 4 kicked VREF by 35 to 54 mV through the buffer's
   input. The buffer now takes VREF through 100 kohm and 1 pF.

Load sink as weighted instances
   An attempt to draw each binary weight as one unit instance with ``m``
   left every weight at one unit, because this ngspice does not multiply a
   subcircuit instance. The sink keeps 31 separate units.

Leakage screen in the wrong state
   The first leakage bench left CODE1 and SEL_VOUT high after 37 edges and
   read 9.4 uA. It lacked the test-mode bench's reltol of 1e-4, so a flip-flop
   missed a capture at ff_hot.

Sequencer came up high with TMODE and VDDT together
   With TMODE rising together with VDDT the sequencer never saw TMODE low,
   so its flip-flops powered up high, every mux channel closed at once and
   DIS latched. A power-on reset block on VDDT (``por``) now holds the
   sequencer's asynchronous reset until VDDT passes 1.23 V at tt (1.30 V at
   ss_cold, 1.18 V at ff_hot, a DC sweep of the schematic at commit d1fab9b),
   and the reset is TMODE and POR_N together. On a 1 us ramp the testmode_power
   bench releases it at 1.62 to 1.64 V of VDDT (schematic, commit 6736fa4).
   The Icarus reset test powers up with TMODE high and POR_N low.

Test path stress at 1.95 V
   At ff_hot with VDDT at 1.95 V the test path's worst device reached
   1.958 V for about 0.1 ns at the mux gates (testmode bench, schematic,
   commit 8d62cc6), a Miller kick from the level
   shifters' edges that the gate capacitance carries straight across. The
   test-path row judges each terminal pair held for 5 ns, which gives
   1.950 V there. The sequencer's standard cells are left out of the row,
   because their inner nodes (an and3 stack node reached 2.33 V) sit inside
   cells that the kit gives without junction areas and that the library
   characterises at 1.95 V.

Test mode with RF on was too slow
   The first whole-cell bench with RF on ran TCLK freely for 4.6 us at 20 ps
   steps and had not finished after 23 CPU minutes at tt. With 40 TCLK pulses
   and 3.6 us at 40 ps it took 27 CPU minutes at tt, because the sequencer's
   cells and the RF together force many short steps. The RF case now runs the
   analog macro alone with the sequencer's lines from sources and DIS rising
   as in step 37 (3.4 CPU minutes at tt), and the sequencer's reset with TMODE
   rising together with VDDT has a bench of its own without RF (15 s).

Onset bench step
   The onset bench's 10 ms ramp was stepped at 1 us at most. Left to the
   solver's own step it gives the same onset and full-current figures to
   five digits at tt and ss_cold, in a quarter of the CPU time.

Limiter
-------

Start-up stalled near 0.6 V
   From all nodes at zero at -12 dBm, VOUT reached only 0.57 V at tt (0.61 V
   at ss_cold and ff_hot) after 20 us, and the reference never started. The
   limiter's 0.8 pF from VOUT to the shunt gate lifted the gate as VOUT rose,
   and nothing discharged it while NBIAS was still at VSS, so the shunt took
   the chain's start-up current. Removing the capacitor left 2 to 7 degrees of
   phase margin, because it is the loop's compensation. The limiter now takes
   REF_OK, and an inverter of it holds the shunt gate low until the reference
   has settled. Start-up then reaches READY at 13.8 us at tt and 6.5 us at
   ff_hot, but not within 20 us at ss_cold, where the REF_OK timer is slowest.
   The hold also removes the capacitor's fast path while REF_OK is low: a dead
   macro entering +10 dBm at ss_cold now reaches 7 V, where it reached 2.4 V
   before. A clamp that needs no reference is the fix still to be built.

Faster amplifier cost phase margin
   Four times the amplifier's tail current would settle the limiter sooner,
   but the margin fell to about 20 degrees at every corner. The tail stays at
   one NBIAS unit, and the phase margin row stays open.

Reference-free clamp
   The limiter was held off until REF_OK, so VOUT passed 2.0 V in every
   -12 dBm start-up and a dead macro at +10 dBm reached 6.3 to 7.0 V. The
   limiter now has a second shunt whose gate is driven from a stack of a
   pfet_01v8 and an nfet_01v8 diode, mirrored ten times into 1 Mohm, armed
   while REF_OK and DIS are both low. It needs neither VREF nor NBIAS. The
   onset bench puts its 1 uA point at 1.455 V at tt, 1.596 V at ss_cold and
   1.222 V at ff_hot, and its 5 mA point at 1.580, 1.685 and 1.438 V. In the
   +10 dBm start from zero (overload bench, tt) VOUT stayed under 1.51 V, and
   the -12 dBm start-up (startup bench, tt) reached READY at 15.7 us with VOUT
   at 1.516 V and peaked at 1.781 V once the precise loop took over. A clamp
   with a gain near 1 would have climbed 0.6 V from onset to 5 mA; this one
   climbs 0.13 V at tt.

Phase margin with 1 nF
   With the decoupling as built in the loop bench, the precise loop had
   41.9 degrees (tt, 1 uA, chain open, 1 nF) and the clamp 45.0 degrees
   (tt, 100 uA, chain open, 1 nF), each limited by the zero of its coupling
   capacitor. Both capacitors are now 1.6 pF, and the bench gives 52.5, 52.4
   and 45.6 degrees at tt, ss_cold and ff_hot over both paths.

Port swing at +10 dBm
   The chain's gate-cathode swing follows the port's, which the IPVM
   multiplies. A port shunt of nfet_01v8 (W 20 um) whose gate was driven from
   replicas of the shunts at 1/1000 into 1.5 Mohm stayed near 0.5 V, and the
   port reached 1.83 V differential with a gate-cathode peak of 2.60 V
   (overload bench, tt, step from 1.7 V). With W 40 um and replicas at 1/200
   mirrored four times into 3 Mohm, the port fell to 1.31 V and the
   gate-cathode peak to 1.91 V (1.93 V in the start from zero). The step
   from -5 dBm into 20 kohm still reaches 1.42 V at the port and 2.03 V
   between gate 2 and its cathode, because the driver follows the shunts'
   gates and the shunts carry little while VOUT climbs from 1.08 V. A driver
   that also senses the port's swing is the next step. Open.

Precise level spread by the reference
   Over 30 mismatch samples of the onset bench, the clamp's 1 uA point at
   ff_hot spans 1.161 to 1.278 V, and the highest full-current level spans
   1.660 to 1.824 V there, but at ss_cold it spans 1.771 to 1.952 V, with 5 samples above 1.9 V, because the
   precise level follows VREF, whose own mismatch is about 3.5% (1 sigma).
   The clamp's 1 uA point spans 1.579 to 1.615 V at ss_cold. Open, with the
   reference.

Peak after a step from just under the precise level
   The step to +10 dBm from 1.7 V (overload bench) is the case that the
   clamp cannot help, because REF_OK is high. The attempts, all at tt unless
   named, each with the peak of VOUT:

   - A rate boost that coupled VOUT's slope through 0.8 pF into an nfet
     mirror: 2.18 V.
   - A comparator on a second tap driving the precise loop's own gate, with
     the divider's lag removed: 2.07 V, after which the stranded gate charge
     held VOUT at 1.09 V.
   - The same comparator driving the clamp's gate, with VREF low-passed: 2.08 V,
     and 2.22 V at ss_cold, where the comparator swung about 0.2 us after its
     crossing.
   - A smaller comparator with a 0.26 uA tail: 1.98 V.
   - a 0.2 pF speed-up capacitor onto the comparator's tap: 1.923 V.

   The remaining 23 mV comes from the comparator's delay and the clamp gate's
   charging time at 10 uA. Open.

Stress set by the top of the chain
   In every run the worst device is the junction of the chain node below the
   top pfet (xcore.xds5) or gate 5's bias well, because that node peaks about
   0.55 V above VOUT while the top pfet conducts. At -12 dBm with VOUT at
   1.78 V it reaches 2.33 V (startup bench, tt), and at +10 dBm 2.49 V from
   zero and 2.83 V from 1.7 V (overload bench, tt). No level of VOUT that the
   precise loop may hold brings it under 1.95 V, so the stress rows stay open
   until the chain itself changes. Open.

Shunt gate lifted during start-up
   With the clamp in place and the coupling capacitor doubled to 1.6 pF, the
   -12 dBm start-up from zero (startup bench, tt) crawled from 0.48 to 0.84 V
   between 1 and 9 us with the shunt gate near 0.48 V, and READY had not
   risen by 20 us. The hold's nfet_01v8 at L 4 sees only VOUT on its gate and
   sank a few nanoamperes at VOUT near 0.5 V, against the 0.5 uA that the
   capacitor couples at 0.3 V/us. The hold is now an nfet_01v8_lvt of W 4 um,
   L 1 um.

Precise level set by the bleed
   The gate's bleed sank about 2.5 nA of the amplifier's 12 nA, so the pair
   had to sit about 15 mV out of balance at the tap before the gate could
   rise. The onset bench (tt) put the precise loop's 1 uA point at 1.824 V and
   its 5 mA point above 1.85 V, where the boost comparator fires. The hold now
   discharges the gate until REF_OK, so the bleed was removed, and the same
   bench gives 1.743 and 1.790 V.

Amplifier too slow for a step from a light load
   The first overload run of the new limiter (tt, step from 1.7 V, just under
   the precise onset) reached 2.18 V: a boost that coupled VOUT's slope into
   an nfet through 0.8 pF and 500 kohm lifted its gate to only 0.3 V, so the
   amplifier's 12 nA slewed the shunt gate at 10 mV/us. It was replaced by a
   comparator on a second tap 5% under the amplifier's, which drives about
   10 uA into the shunt gate once VOUT passes the set level by about 60 mV
   and is held off until REF_OK. At the set level the comparator is off, so
   the loop's phase margin is unchanged.

Divider too slow for the boost comparator
   In the next overload run (tt) the tap lagged VOUT by about 1.2 us, because
   the resistors' poly capacitance (about 0.35 pF on the tap) sits on 3.4 Mohm.
   The comparator fired 1 us late with VOUT at 2.12 V, then held on while
   VOUT fell, and VOUT dropped to 0.76 V with the shunt gate left at 0.63 V.
   0.13 pF across the top resistor now makes the divider follow VOUT within
   about 0.1 us, and a tail of 0.2 uA with a smaller driver gate brings the
   comparator's swing to about 0.3 us.

Phase margin after the reference changed
   Once the reference's new core and timer were merged with the limiter, the
   limiter_loop bench gave 44.9 degrees at tt (1 uA of shunt current, the
   chain open, 1 nF), where the limiter's own branch had 52.5 degrees; ss_cold
   and ff_hot kept 52.4 and 54.6 degrees. A longer tail (L 6) gave 48.2
   degrees at tt. The proportional capacitor at 2.3 pF in place of 1.6 pF
   gave 51.7, 52.5 and 54.6 degrees at tt, ss_cold and ff_hot, and is built.
   The overload and start-up figures in the README come from runs with
   1.6 pF.

Onset bench stalled in DC
   DC sweeps of the limiter with the reference in the deck stalled at
   ss_cold in gmin stepping. The bench now ramps VOUT from 1.0 to 2.1 V over
   10 ms in a transient, slow enough for the amplifier to follow, with one
   limiter for each path.

Overload source without its sine
   The overload deck's source put its envelope in braces and the sine
   outside, and ngspice dropped the braces, so the -5 dBm part became a DC
   offset of 0.18 V on each half. The steady start then fell from 1.1 to
   0.28 V before the step. The whole expression now sits in one pair of
   braces.

Port limiter
------------

The figures in this section come from a short bench of the detector and the
port shunt alone (ideal differential sine on RFP and RFN about VOUT/2, MID
carrying RFP's swing, the limiter's 3 Mohm pull-down and its replica output
pfet on PORT_GATE, amplitude ramped from 0.4 to 1.4 V over 2 us), unless an
entry names a bench of the macro. The knee is the port's differential peak
at which the port shunt's mean current passes 3 uA.

Knee followed VOUT with the bleed on VSS
   With the pump's 0.7 Mohm bleed to VSS the pump had to feed (VOUT/2)/R more
   as VOUT rose, because PORT_GATE rides on MID. At ff_hot the knee moved
   from 0.714 V at VOUT of 0.3 V to 0.902 V at 1.7 V. The bleed now goes to
   MID, and the knee moved from 0.745 to 0.837 V with the same diodes. What
   is left comes from the port shunt's body, which sits on VSS while its
   source follows the port's low node, so the shunt's threshold still rises
   with VOUT/2.

Detector draw near 1 uW at ff_hot
   With the bleed on MID and pump diodes of W/L 0.42/2, the detector
   dissipated 0.99 uW at a 0.70 V port swing at ff_hot (VOUT 1.7 V). The
   limiter's pull-down on PORT_GATE makes the pump carry about 0.3 uA
   whatever the swing. Diodes of L 4 halve the pump's current under the knee:
   0.66 uW, and the knee rose to 0.784 V (VOUT 0.3 V) and 0.883 V (VOUT
   1.7 V) at ff_hot, 1.030 V at ss_cold.

Overload start at zero flagged as failed
   The first run of the overload command at ss_cold called the dead start a
   failed simulation. Its deck measured REF_OK at time zero, which ngspice
   cannot find in a run with uic, and the script treats every error line as
   a failure. REF_OK at the steady start is now read from its raw file.

Port held near 1.3 V at +10 dBm at ss_cold
   In the overload bench at ss_cold (commit 28e3446) the port settled near
   1.30 V differential in every start, with
   the port shunt at about 1.45 mA, where about 1.2 V was the aim. The
   chain's worst gate-cathode peak fell to 1.90 to 1.91 V (2.255 V before),
   but RFN reached 2.04 V above VSS across the port shunt's source and body
   in the start from under the precise level, and the C_C of m6 saw 2.12 V in
   the dead start. The pump's diodes carry about 1.7 uA at +10 dBm (0.58 V
   across the bleed, and the limiter's 3 Mohm pull-down on PORT_GATE) and
   drop about 1.05 V each at ss_cold. Stronger diodes or a weaker bleed lower
   the level only a little and cost draw at ff_hot. On the detector's short
   bench (VOUT 1.7 V), the port at 1.5 mA of shunt current sat at 1.156 V
   with the built circuit, 1.142 V with a 1 Mohm bleed, 1.101 V with L 2
   diodes and 1 Mohm, and 1.092 V with L 2 and 2 Mohm. The last two took
   1.02 and 1.13 uW at a 0.70 V swing at ff_hot, against 0.66 uW as built.
   A sixth diode gave 1.125 V. This case is still open.

Port envelope overshoot at ff_hot
   The port loop bench (commit 18d88f2) stepped the source from -12 to
   +10 dBm over 20 cycles, and the port envelope overshot its level by
   10.27% at ff_hot, 9.49% at tt and 9.45% at ss_cold, against a 10% row.
   It settled within 22 cycles at every corner and ended with under 0.6%
   of ripple, so the loop neither rings nor relaxes. The overshoot's cause
   was not studied.

Redrawn core and its wells
--------------------------

Bench decks behind the redrawn core
   After m6's n-well moved to its own net (well6) and its gate bias to VOUT,
   the committed decks no longer matched ``tools/make_benches.py``: the
   rectifier replica of m6 still had its body on VOUT, and the bias replica
   of gate 6 was still driven from n5, so field_loss_bias read the wrong
   pair. The replica now runs between g6 and VOUT, and the decks are written
   again.

Top rectifier's well over 1.95 V
   The sensitivity bench at tt (extracted core) gives 2.070 V of well
   stress, on well6 against the substrate. The cross-coupled pfets pull
   well6 to n5 whenever n5 passes VOUT by a threshold, and nothing pulls it
   back, so it rides near n5's peak (n5 at 1.667 to 2.208 V, well6 at 2.034
   to 2.070 V, VOUT at 1.746 V). Any well that keeps the p+ on n5 reverse
   biased must follow that peak to within a few tenths of a volt, while
   VOUT sits near the precise level, so the follower and the 1.95 V hold on
   the wells cannot both be met as drawn. The next wells are gate 5's pair
   (1.882 V) and m4's deep n-well on S2 (1.869 V). At ss_cold the switches
   lift well6 only to 1.836 V against n5's 2.057 V, and m4's deep n-well
   sets the figure at 1.931 V, 19 mV under the row. Open: a well held a few
   tenths of a volt under n5's peak, for example through a diode-connected
   device from n5 with a bleed to VOUT, forward biases the p+ by well under
   the 0.55 V that H4 reported, and needs its own stress and leakage runs.

Forward bias of a p-well in the start-up
   In the -12 dBm start-up at tt the well stress is 1.577 V (m4's deep n-well
   on S2), but m3's p-well (S1) passes its deep n-well (MID) by 0.735 V
   while the chain charges (0.826 V at ss_cold, where the figure is 1.585
   V), so that junction conducts from S1 to MID for a while. It feeds no
   current into the substrate and is not held by a row.

Core bench's gates after the top gate moved
   The core bench started gate 6 at 1.44 VOUT, where it sat when its pair
   went to n5, and it settles near 1.05 VOUT on VOUT, so core_gate_drift
   read 0.102% at tt after twelve windows (20 ps). Started from the shares
   where that run ended, the bench settled in seven windows with 0.068%.

Gates slow at ss_cold: the floating wells
   At ss_cold the core bench still crept after twelve windows (VOUT 0.06 to
   0.09% per 200 cycles, gate 6 0.17 to 0.20%). The node that moves is each
   bias pair's shared n-well, which floats and is charged only by femtoamps
   of junction and channel current: over the twelve windows the centre tap
   pair's well fell 115 mV, the port pairs' 60 mV and gate 6's pair's 50 mV,
   nearly linearly, and the gates and the common mode followed. A 40 us run
   from there settled at 1.183 V, with gate 6 at 0.79 VOUT instead of 1.07,
   and the centre tap pair's well at 0.31 V, down from 0.76 V. Three times
   the gate pairs' width made the drift worse (0.43%), because the gates
   then follow the wells' drift more closely. The core bench now starts from
   the state where each corner ended, wells included, and settles in four
   windows at tt and three at ff_hot; at ss_cold it ends twelve windows with
   0.092% of gate drift. The pairs themselves were not changed: a speed-up
   of the wells needs more current at ss_cold without more loss at ff_hot,
   where field_loss_bias has the least room.

Coarser RF step on the core bench
   At 40 ps the core bench at tt gave 21.78% and 1.174 V against 21.47% and
   1.165 V at 20 ps, and its gates did not settle in twelve windows (0.152%),
   for 3.4 s of CPU per window against 7 to 11 s. The benches keep 20 ps.

Sensitivity bench from its own end state
   The sensitivity bench at tt still ends twelve windows with 0.239% of gate
   drift from its generic start (1.6 V), for 18.8 minutes of CPU. Started
   from the shares where that run ended, wells included, it relaxed as
   before: from 1.746 V, VOUT rose to 1.781 V and fell 11.8% in the second
   window, and from 1.70 V it rose to 1.804 V and fell to 1.589 V in the
   third. The precise shunt's gate starts at its idle level, so VOUT most
   likely passes the precise level before the loop carries the chain's
   current, and the boost comparator then empties it through the clamp, as
   in the earlier start at 1.74 V. The bench keeps its
   generic start until the boost comparator is gone. The end state at tt
   (VOUT 1.746 V) was n1 0.061, S1 0.339, MID 0.584, S2 0.860, n5 1.109,
   gates 0.082, 0.357, 0.605, 0.875, 1.122 and 0.983, GP, GN and CT 0.500,
   well6 1.174, and the pairs' wells -0.025, 0.237, 0.496, 0.756, 1.015,
   0.919 (gates 1 to 6), 0.568, 0.507 (port) and 0.517 (centre tap), all as
   shares of VOUT.

Efficiency bench started too high
   Started from the core bench's shares and level at tt (1.165 V), the
   efficiency bench took all twelve windows (0.084% of gate drift, 20.4
   minutes of CPU), because the whole macro settles at 1.108 V, 5% lower,
   with its nodes within 0.02 of the core's shares. Started from the same
   shares at 1.108 V, it settled in eight windows with 0.048% (19.34%, 10.9
   minutes of CPU). The efficiency bench also no longer carries the bias and
   rectifier replicas, whose figures no row reads. At ss_cold the same start
   (the core's 40 us shares at 1.125 V) did not settle: gate 6 fell from
   0.794 to 0.763 VOUT, still at 0.207% per 200 cycles after twelve windows
   (19.78%, 23 minutes of CPU), so efficiency_gate_drift fails there.
   Started from that run's end (commit e9400bb), it still read 0.195% after
   twelve windows in the CI run of commit 1ac0fce.

Handover and the precise loop
-----------------------------

Dead start at +10 dBm-class current overshoots past REF_OK
   The handover bench (reference, detector, limiter, port shunt and
   decoupling on the schematic, fed from zero through 300 ohm) reached
   2.306 V at tt, 2.303 V at ss_cold and 2.135 V at ff_hot at 5 mA, and 2.079,
   2.098 and 1.971 V at 1 mA (commit 7ca3b34). REF_OK rises on its timer at
   4.7 to 5.8 us and disarms the clamp while the precise shunt's gate is
   still at VSS, so VOUT stays above 1.9 V until 15 to 22 us, and past the
   50 us of the run at ss_cold. READY itself rose at 4.1 to 6.0 us with VOUT
   at 1.44 to 1.73 V. The fix is a REF_OK that waits for a settled VREF and a
   clamp that stays armed until the precise loop carries the current. It is
   not built yet.

Push stage on the precise gate wound the gate up
   The boost comparator was turned into a push stage: its pair on a tap 2.5%
   under the amplifier's drove a pfet straight into the precise shunt's
   gate. The limiter_loop bench kept 50.8 degrees at tt, since the push is
   idle at every operating point of that bench. In a plain ngspice step at
   tt (the chain's Thevenin source stepped from 1.5 V to 3.3 V behind 300
   ohm in 1 us, 20 kohm on VOUT, REF_OK high) the peak was 1.79 V with 1 nF
   and 1.81 V with 10 pF, but the push charged the gate to 0.84 V, so VOUT
   then fell to 1.20 and 1.42 V and stayed there. Only the amplifier's 12 nA
   discharges that gate, about 5 mV/us. The push was not kept.

Push and pull with a dead band relaxed
   A pull stage was added, an nfet on the same gate driven by a pair on a tap
   1.5% above the amplifier's, with the push's tap moved to 1.5% under it,
   so that both stages are idle within the band. In the same step with 1 nF
   the push peaked at 112 uA and VOUT at 2.01 V (2.46 V with 10 pF), and VOUT
   swung down to 1.08 V. With both drivers cut to about 14 uA the peak was
   1.97 V, and VOUT still swung between 1.56 and 1.88 V at the end of the
   run. The two stages act as relays around the gate's charge and the
   storage capacitor, and the pull's tap lags VOUT through the divider. Note that a linear
   integrator cannot help: the margin at 1 uA into 1 nF needs its unity gain
   near 3 kHz, which limits the slew to about 5 mV/us however the
   amplifier's current and capacitance are chosen. A driver whose current
   rises with the error must therefore add no gain of its own inside the
   loop's band, and must give back what it pushes. Neither stage was kept.

Weak clamp for test mode, first sizing
   A clamp that DIS does not open must hold VOUT under 1.9 V at ss_cold and
   draw under 10 nA at 1.2 V at ff_hot. DC sweeps of candidates from VOUT
   (plain ngspice, schematic) gave the following. A pfet_01v8 and nfet_01v8
   diode sense at L 1 mirrored 1:1 into 1 Mohm and a 4 um shunt sank 10 uA at
   1.802 V at ss_cold, 1.706 V at tt and 1.577 V at ff_hot, but drew 68 nA at
   1.2 V at ff_hot and 0.21 mA at the 1.664 V that -12 dBm gives there. A
   third diode (nfet_01v8_lvt) with a ten times mirror and a 10 um shunt drew
   5.4 nA at 1.2 V at ff_hot and sank 10 uA at 1.897 V there, but needed over
   2.1 V at tt and ss_cold. The 0.22 V spread of a threshold stack from
   ss_cold to ff_hot leaves no room between the two bounds, so the clamp
   needs a steeper knee than two diodes give. It is not built yet.

Clamp disarmed before the precise shunt carried the current
   The clamp's level lies under the precise level at every corner (5 mA at
   1.44 to 1.69 V against 1.74 to 1.87 V), so a precise loop waiting beside an
   armed clamp never conducts, and its amplifier alone would take about
   100 us to raise the gate. The clamp now stays armed after REF_OK, and its
   sense stack also charges the precise shunt's gate at ten times its stack
   current. The precise shunt takes the clamp's current at the clamp's level
   within a few microseconds, and a check of the clamp's replica against the
   precise shunt's sets a latch that disarms the clamp and is cleared only by
   REF_OK low. With one NBIAS unit as the check's offset, the handover bench
   (tt, schematic) peaked at 1.597 V. The offset is 16 units, so that below
   about 20 uA of clamp current, as at -12 dBm, the handover happens at REF_OK
   as before. The handover bench (schematic, commit a60cc11) then peaks at
   1.626, 1.692 and 1.549 V at 5 mA and 1.602, 1.674 and 1.523 V at 1 mA at
   tt, ss_cold and ff_hot, with READY at 4.1 to 6.1 us. The latch sets 8 to
   12 us into the run, and VOUT then climbs at 1 to 3 mV/us towards the
   precise level (1.63 V at 50 us at tt), because only the amplifier's 12 nA
   lowers the gate. An undisabled 'clamped' node floated under DIS and drew
   1.6 nA at tt, so it is held low by DIS.

REF_OK still rises with VREF high
   The kick pulls pgate and pcas to VSS on a fast VOUT edge, and the core
   then recovers with a time constant near 3.5 us (about 5 pF of mirror gates
   on the degenerated diode), so in the handover bench at tt VREF peaks at
   1.21 V at 2 us and is still 0.748 V when the timer raises REF_OK at
   4.7 us. The clamp's handover hides this at +10 dBm-class current, but a
   softer source (2.2 V behind 30 kohm at tt, plain ngspice) that is handed
   over at REF_OK reached 1.915 V while the precise level came down with VREF.
   Two kicks were tried. Kick pull-downs of W 0.42 um and L 8 um only delayed
   the kick, because kick follows VOUT to 1.3 V, and VREF still peaked at
   1.11 V. A floor for the kick (an lvt pfet diode from VOUT at about 1 uA)
   under the kick's nfets left the core dead, because the nfets' sources sat
   at 1.1 V and body effect turned them off. A third kick was released as
   soon as pgate came down, through an lvt pfet on pgate into 5 Mohm and an
   nfet on kick. With the kick's pull-downs as built, VREF peaked at 0.92 V
   and was 0.60 V at REF_OK (4.46 us). With pull-downs of W 0.42 um and L 2 um
   as well, VREF peaked at only 0.50 V, but then sank to 0.37 V by REF_OK
   (4.54 us) and was still 0.449 V at 20 us, because NBIAS, with its 3 to
   4 pF of gates, is the core's slow variable either way. The release also
   drew 140 nA at rest. None of these was kept. A timer is therefore not
   enough with this core. REF_OK still rises on its timer, and the limiter's
   handover now waits for VREF itself (the entries below).

Handover on an unsettled VREF under a light load
   The handover bench's light-load run (2.3 V behind 20 kohm, schematic,
   ``signoff sim`` at commit 69a2607) peaked at 2.096 V at ss_cold and
   1.959 V at tt. REF_OK rose with VREF 41 to 56% high, the clamp carried
   under the check's 20 uA, so the latch disarmed it at once, and the
   precise loop regulated to 3.8 times that VREF. The limiter now holds its
   handover (the precise gate's hold, the tie and the latch) until VREF and
   a copy lagged through 5 Mohm and 1 pF have stayed within 13 to 18 mV of
   each other for 6 to 8 us, whatever the clamp carries. The light-load run
   then peaks at 1.884, 1.851 and 1.757 V at ss_cold, tt and ff_hot, VREF
   is within 1.5% of its final value where the clamp is handed over, and the
   handover comes 17 to 45 us into the dead start, against 5 to 12 us
   before, while the clamp holds VOUT (handover bench, schematic,
   ``signoff sim`` of commit a59763b). Under the light load VOUT then
   relaxes as the boost comparator fires 5% over the precise level (the
   entry on the whole macro at -5 dBm below).

Faster reference, not kept
   Twice the core's current with the same mirrors cut the reference's
   small-signal settling time constant from 5.3 to 2.6 us at tt and from
   6.1 to 3.0 us at ss_cold, for 0.45 uA more draw at 1.2 V (plain ngspice,
   schematic). A kick limited to about 100 nA through res_high_po removed
   the overshoot, but the core then came up from below over 20 to 30 us.
   With the settle check the reference's speed no longer sets the
   handover's safety, so neither was kept.

Settle check on a capacitor's return current
   The first check returned the boost comparator's 1.25 pF low-pass
   capacitor through a diode fed with 12 nA and compared the diode's
   current with its feed. After each large step of VREF the return node
   had to swing 0.2 V at about 10 mV/us, so the check read falling for
   20 us after REF_OK, and meanwhile the tie dragged VOUT to 1.18 V at tt
   (handover bench, light load, plain ngspice). It was replaced by the
   lagged window comparator.

Window comparator on the pair's drains
   With each output on a drain of the pair, against a 4:3 mirror of the
   other side, the output devices saw up to 0.5 V more drain voltage than
   the diode side, and channel-length modulation at L 0.5 um cancelled the
   designed offset, so both outputs rose together. Every pair device now
   drives a diode and the outputs compare copies. With a pair of W 16 um,
   L 1 um the trips spread by 4 to 6 mV at one sigma over 24 mismatch
   samples at tt (DC sweeps, schematic, plain ngspice), and one came within 2.5 mV of zero; the pair is W 32 um,
   L 4 um. With loads of W 4 um, L 8 um the comparator took about 8 us to
   bias up at ss_cold, and it flagged the falling VREF only 3.5 us after
   REF_OK, while the timer had nearly tripped. The loads are at L 4 um.

Settle check's draw taken from the precise shunt
   Left running, the comparator drew 0.13 uA from VOUT. The limiter_loop
   bench takes that from the precise shunt's 1 uA, and the margin at 1 uA
   and 1 nF fell from 51.2 to 44.3 deg at tt (a fixed 40 nA gave 49.4 deg
   and 72 nA gave 48.0 deg). Cut off outright once the timer tripped, the
   pair's gate charge pulled vlag down by 17 mV and, through the lag
   resistor, held VREF about 1% low for over 10 us at tt. A switch that
   opened the lag at that moment left vlag without a DC path, and the
   limiter_loop bench's operating point at ss_cold then needed source
   stepping in 15 cases and landed at VOUT 0.95 V in one of them, which read
   -56 deg. The comparator now drops to a trickle bias of about a fifth of
   an NBIAS unit and the lag stays connected, which gives 50.2, 52.2 and
   54.4 deg at tt, ss_cold and ff_hot (limiter_loop bench, schematic, CI run
   of commit bac21d7; the figures before it from ``signoff sim`` at tt).

Settle check's draw under the clamp's onset
   The comparator runs at full bias while REF_OK is low, and the onset bench
   counts its draw with the clamp's. At two NBIAS units it drew about 0.2 uA
   at 1.07 V at ff_hot, and the clamp's 1 uA onset read 1.073 V at ff_hot
   against 1.1 V (CI run of commit a59763b; 1.216 V before the check). The
   bias is now one unit, and the onset reads 1.156, 1.406 and 1.562 V at
   ff_hot, tt and ss_cold (onset bench, schematic, CI run of commit
   bac21d7). The handover bench's light run then peaks at 1.886, 1.851 and
   1.757 V at ss_cold, tt and ff_hot, with VREF within 0.8% at the handover
   (same run).

Settle check's load on VREF
   The pair's gate (128 um2) and the lag's 1 pF behind 5 Mohm load VREF.
   With 1.1 pF more on VREF the vref bench's settling to 1% took 14.6 us
   against 13.5 us at tt, and with 2.2 pF 17.4 us (schematic, plain ngspice
   with the sign-off start-up file).
   In the handover bench VREF is 35 to 75% high at REF_OK over the corners
   and loads (CI run of commit bac21d7), against 41 to 83% without the check
   (``signoff sim`` of commit 69a2607), because the load slows its overshoot.
   When READY rises in the -12 dBm start-up (startup bench, extracted core)
   it is 16% and 20% high at tt and ff_hot in the CI run of commit bac21d7,
   against 22% and 28% in ``signoff sim`` of commit 69a2607.

Whole macro at -5 dBm after the settle check
   ``make mid-start`` (whole macro from zero at -5 dBm into 2 uA, ss_cold,
   extracted core, commit c1aecb6) handed over at 16.9 us with VREF 4.76%
   above its value at 40 us, and VOUT peaked at 1.916 V 8.8 us later. The
   check had read calm before its comparator had biased (next entry). The same start
   with the check at two NBIAS units (commit a59763b) handed over at
   30.6 us and peaked at 1.712 V by the end of its 40 us; that run printed
   no VREF error. After the handover the clamp's gate drains through its
   1 Mohm while the precise shunt's gate is still near 0.15 V, so VOUT climbs
   to the boost comparator's level, and the comparator pumps the clamp's
   gate again. In the handover bench's deck with 2.6 V behind 20 kohm and
   2 uA at ss_cold (plain ngspice with the sign-off start-up file,
   schematic) this fired about every 0.9 us from the handover at 25 us to
   100 us, VOUT swung between 1.749 and 1.892 V, and the precise gate's low
   point climbed under 1 mV/us. The relaxation is open in ``signoff/pending``
   (precise_driver); the early handover is mended in the entries below.

Settle check read calm before it had biased
   The same start at commit eb2c43c, with the check's nodes saved
   (``signoff sim`` of the dead-start deck at -5 dBm for 50 us, ss_cold,
   extracted core), showed the cause. REF_OK rose at 6.9 us, and by 9 us
   calm was high with VREF at 0.563 V and vlag at 0.451 V. The comparator's
   pfet copies (W 8 um, L 8 um, two gates each) start at VOUT and charge at
   the copies' few nA, so they took over 10 us to bias, and meanwhile the
   NOR's inputs sat at 0.6 to 0.7 V and read calm. Three attempts, each in
   the handover bench's light run at ss_cold (plain ngspice, schematic):

   - A longer lag (10 Mohm, or 2 pF): the handover came sooner, at 15.2 us,
     with VREF 3.6% high (10 Mohm), from the same unbiased comparator.
   - vlag held on VREF until REF_OK, with the NOR outputs: at 5 Mohm the
     handover came at 20.1 us with VREF 4.3% high, for the same reason; at
     10 Mohm at 79.9 us.
   - Outputs that read calm only when both are pulled high by the slow pfet
     copies, with the NOR outputs' sizes: 45.3 us and VREF within 0.1%, but
     the outputs floated near 0.85 V at REF_OK until the nfet copies had
     biased. A floor from NBIAS fixes that; at one W 0.42 um, L 16 um device
     it narrowed the half-width at ss_cold (VOUT 1.0 V) from 13.8 to 6.8 mV,
     and at two in series, with the copies at 1.5 times, one of 24 mismatch
     samples there tripped 1.0 mV from zero (DC sweeps, plain ngspice).

   Built: aok and bok compare twice one side against the other, so the
   window is n VT ln 2 (21 to 30 mV), with the two-device floor and pfet
   copies of W 2 um, and vlag is held on VREF until REF_OK. Over 24 mismatch
   samples at each of four corners and levels every trip stayed 11.7 mV or
   more from zero. The light run then handed over at 47.9, 36.2 and 30.0 us
   at ss_cold, tt and ff_hot, with VREF 0.5% low, within 0.1% and 0.2% low
   (plain ngspice, schematic).

Settle check's timer stopped half tripped
   At first steady held aok and bok low once the timer had tripped, and the
   gate read only them, so the trip cut its own charging. The onset bench's
   operating point at ff_hot stopped with the timer half tripped and the
   clamp armed (``signoff sim`` of commit 7f715cb). With steady added to the
   gate, the same stall came in a transient: 100 uA into 1 nF with the chain
   open at ff_hot, 1 ms from zero (the limiter_loop deck, plain ngspice).
   Steady no longer holds the outputs, and the gate holds on steady alone.
   The limiter_loop bench's operating points at ss_cold meanwhile broke KCL
   at the lag (VREF 0.59 V, vlag 0.10 V, after source stepping), so the
   bench now takes each point from a 1 ms transient from zero and fails a
   case whose VREF and vlag differ by over 1 mV.

Settle check's floor pumped over VOUT
   The first floor under aok and bok was two W 0.42 um, L 16 um devices in
   series. Before NBIAS was up their middle node floated, with only the
   junction to VSS, and RF ripple on VOUT pumped it: 2.51 V from source to
   body in the start-up at tt and 3.03 V in the overload's start from zero at
   ss_cold (CI run of commit 2b56699), where the rows had read 1.42 and
   2.05 V. The floor is now one such device, about a tenth of an NBIAS unit.
   The window's half-width at ss_cold (VOUT 1.0 V) drops from 21 to 18 mV,
   and over 24 mismatch samples the closest trip there is 8.4 mV from zero
   (DC sweeps, plain ngspice). The light run hands over at 48.1 us at
   ss_cold with VREF 0.3% low (plain ngspice, schematic).
   In the whole macro's start at -5 dBm into 2 uA (``make mid-start``,
   ss_cold, extracted core, commit 1a0d25d) the handover came at 50.5 us
   with VREF 0.23% above its value at 60 us, and VOUT peaked at 1.710 V.

Leakage screen read the comparator's diodes
   With the settle check in, the leakage screen at ff_hot read 105.6 nA
   against 67.6 nA (leakage bench, drawn core extracted). It reads the
   force 3.6 us after DIS rises, and the comparator's two pfet diodes were
   still charging towards VOUT on their own falling current. Both are now
   held at VOUT under DIS, and the screen reads 72.3 nA (CI run of commit
   bac21d7, extracted core; 105.6 nA from ``signoff sim``).

Test-mode clamp drew too much under its knee
   The weak clamp is armed by DIS and needs no reference. A stack of a
   pfet_01v8 and an nfet_01v8 diode at W 0.42 um, L 4 um, copied ten times
   into 10 Mohm and a 1 um shunt, sank 5 uA at 1.69 V at ss_cold but drew
   16 nA at 1.2 V at ff_hot (DC sweep, schematic): 7 nA in the stack and
   9 nA in its copy. At L 16 um with a larger copy the draw was still 9 to
   12 nA, because the copy multiplies whatever the stack draws under the
   knee. The copy is now 1:1 into 20 Mohm with a 4 um shunt, and the gain
   comes from the resistor. The testclamp bench (schematic, commit cb3cbeb)
   puts 5 uA at 1.699, 1.771 and 1.580 V and 20 uA at 1.720, 1.790 and
   1.606 V at tt, ss_cold and ff_hot. The quiescent bench's disabled draw at
   ff_hot rose from 18.3 to 24.4 nA, and the leakage screen reads 44.0 nA at
   ff_hot (37.7 nA before). It has not been run in the test-mode bench with
   RF on.

Class AB amplifier on the precise gate
   This was the third attempt at a precise driver whose current rises with
   the error. The boost comparator was removed, and the amplifier was made
   symmetrical (a diode load on each side, the output pushed by a copy of
   one side and pulled through an nfet mirror of the other) with a tail that
   adds A times the difference of the two sides, so its current stays at
   12 nA at balance and grows with the error. The step bench (plain ngspice,
   schematic, tt: the chain's Thevenin source stepped from 1.5 to 3.3 V
   behind 300 ohm in 1 us at 40 us, 20 kohm on VOUT, REF_OK high and VREF
   settled) gave these peaks of VOUT from 1.477 V:

   =====================================  ========  ==   Limiter                                1 nF      10 pF
   =====================================  ========  =========
   Boost comparator (commit cb3cbeb)      1.877 V   1.889 V
   Comparator removed, plain amplifier    2.161 V   2.160 V
   Class AB, A = 0.8                      2.245 V
   Class AB, A = 1.2                      2.246 V
   Class AB, A = 2                        2.250 V   2.245 V
   =====================================  ========  =========

   With A = 1.2 the limiter_loop bench kept 52.3 degrees at tt. The
   amplifier's output reached about 2 uA only once the tap was 100 mV
   above VREF, with VOUT already at 2.07 V, and VREF itself rose 45 mV
   with the step. With A = 2 the offsets between the copies ran the tail
   away while VOUT sat under the precise level, and the pull-down it then
   held on the gate slowed the start of the step. A driver that keeps the
   amplifier's 0.32 uS at balance reaches 10 uA only with about 275 mV at
   the tap, about 1 V at VOUT, so a soft characteristic cannot meet the
   step. The boost comparator stays.

Test-mode clamp too slow on 20 Mohm
   In the testmode_rf bench at ss_cold (schematic housekeeping, commit
   cb3cbeb) VOUT reached 1.900 V 3.2 us after DIS rose and was still rising
   26 mV in its last 0.5 us, because the 20 Mohm resistor's own capacitance
   held the clamp's gate to a few microseconds. A plain ngspice step (4 uA
   into 66 pF from 1.74 V, DIS rising at 0.3 us) peaked at 2.00 V there. The
   copy is now four devices of the stack's size into 5 Mohm, which keeps the
   DC knee, and the same step peaked at 1.79 V. At 20 uA it then relaxed
   between 1.20 and 1.92 V, so 0.1 pF from VOUT to the gate adds a
   proportional path, and an nfet held by DIS low keeps that coupling from
   lifting the gate in a start-up. The 4 and 20 uA steps then peak at 1.786
   and 1.881 V at ss_cold and settle at 1.76 and 1.78 V, and stay at the
   starting 1.74 V at tt and ff_hot. The testclamp bench puts 5 uA at 1.693,
   1.763 and 1.576 V at tt, ss_cold and ff_hot. In the testmode_rf bench at
   ss_cold VOUT peaked at 1.841 V and rang down to 1.75 V by 8 us. The copy
   costs draw: the quiescent bench's disabled draw at ff_hot is 30.0 nA
   against 18.3 nA without the clamp, so the clamp takes 11.7 nA at 1.2 V,
   over its budget of 10 nA, and the leakage screen reads 47.8 nA at ff_hot.
   Three copies into 6.7 Mohm would draw about 9.8 nA but peaked at 2.01 V
   on the 20 uA step.

Integration of the corners run's repairs
----------------------------------------

Start states after the handover latch
   Once the clamp's handover latch was in, a bench that starts from shares of
   VOUT left the latch to the operating point, which could leave the clamp
   armed above its level. In the RF test-mode case (analog macro, VOUT
   precharged to 1.75 V, commit 53a6d23, extracted core) VOUT fell to about
   1.0 V within 0.2 us, before DIS rose, at every corner. The field benches, the overload starts from a
   precharge and the RF test-mode case now start the latch set (clamp
   handed over) and the precise shunt's gate at 0.3 V, as in a tag whose
   precise loop has carried the current.

Test-mode clamp does not hold one level
   With that start the RF test-mode case peaked at 1.835, 1.829 and 1.801 V
   at tt, ss_cold and ff_hot after DIS (commit 090b914), under the 1.9 V row,
   but at tt and ff_hot VOUT then fell back and was climbing again 3.2 us
   after DIS (51 and 62 mV in the last 0.5 us). The clamp's gate hold and its
   0.1 pF path from VOUT set a slow swing of its own. Row testmode_rf_held
   stays open.

Overload with every repair in
   With the port detector, the handover latch and the redrawn core together
   (overload bench, commit 53a6d23), the gate-cathode peak is 1.822, 1.743 and
   1.614 V at ss_cold, tt and ff_hot, all under 1.95 V. VOUT still reaches
   1.977 V at ss_cold and 1.912 V at tt, 0.4 us into the step from just under
   the precise level, where the boost comparator and the 12 nA amplifier are
   still the only fast path. At ss_cold m6's gate to source reaches 2.045 V
   in the dead start, and m6's well reaches 2.35 V against the substrate,
   because it follows n5's peak.

Solver
   The sparse solver was the default. KLU (``.options klu``) gave the same
   VOUT to seven digits in a 1 us run of the RF test-mode case at tt in 41 s
   against 60 s, and the core bench's efficiency and gate drift at tt to four
   digits in 27 s against 35 s. Every deck of the whole macro and every field
   deck now uses it. It is left out of benches with ``.noise``, which KLU
   breaks.

Precise level over mismatch at ss_cold
   A ``signoff sim`` of the onset bench at ss_cold with its 30 samples
   (commit 090b914) put the limiter's 5 mA level at 1.825 to 1.905 V, two
   samples over the 1.9 V of limiter_full_current_mismatch. The precise
   level itself spreads 1.766 to 1.838 V there (sigma 18 mV). ``signoff
   run`` judges that row's samples at tt only (1.769 to 1.845 V in CI), so
   it passes there. The same samples at ss_cold read 1.825 to 1.896 V before
   the clamp's handover devices were added, which changes each sample's
   draws. It is left open as a finding, with no fix built.

CI's cost
   The clean-clone CI run of commit 1ac0fce took 315.8 CPU minutes and 55
   minutes of wall time on eight cores, with the three-corner dead start
   sharing the machine throughout, against 424 CPU minutes before. The field
   benches still run their twelve windows at tt and ss_cold, because the
   bias pairs' floating n-wells settle over tens of microseconds, and the
   three overload starts and the port benches are new. A two-core machine
   would need well over 120 minutes.

REF_OK timed at the first microsecond of the dead start
   The first dead-start post took REF_OK's first rise above half of VOUT,
   and read 35 ns, where REF_OK floats with VOUT under 0.5 V. It now takes
   the start of the high stretch that REF_OK ends the run in, with VOUT over
   0.3 V, and READY's first rise through the handover bench's own measure.

Runs on a stale drawn core
   The first overload runs after the redrawn core was merged started from a
   GDS built before the merge. They were stopped, the core was built again
   (``make layout``) and every run after it copies the fresh GDS.

Port shunt's idle current read as a wrong prefix
   In the start-up at ss_cold the port shunt's largest one-cycle mean was
   0.0023 uA, over a thousand times under its 10 uA row, and signoff took it
   for a figure without its unit's prefix and left the row unmeasured. The
   start-up bench now names it in ``as_printed``, as the port_knee bench does
   for its idle current.
