Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures are from the schematic, at the typical corner unless an
entry names another, from the bench or the plain ngspice run that it names.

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
   The row stays open with this figure.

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
   - 0.2 pF of lead onto the comparator's tap: 1.923 V.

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
