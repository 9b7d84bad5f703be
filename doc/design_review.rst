Design review
=============

The plan of wharfrect was reviewed before any design work by reviewers who had
no part in it. They worked concrete cases through the plan and reported the
faults below, each with its failing case. A second reading of the plan found
five more cases (S1 to S5). Each row gives the fix as built and the bench
figure or test that covers it. Where the row is not yet met, its entry in
``signoff/pending`` is named. The figures are from the schematic at the
typical corner unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - R1
     - high
     - A diode stack fed from VOUT through res_high_po moves with temperature,
       process and VOUT, so the READY trip and the limiter level leave their
       windows at the corners.
     - vref is a subthreshold PTAT core (8:1 pair) whose current feeds a
       res_high_po resistor in parallel with a resistor and a diode-connected
       nfet. The resistor ratio cancels the diode's slope. Cascodes hold the
       mirrors against VOUT, and a start-up kick runs from leakage.
     - ``vref`` bench (``vref_spread`` row over the corner, 0 and 70 C and
       VOUT of 0.85 and 1.9 V); ``detector`` at every corner and with 30
       samples (``ready_threshold_mismatch`` is pending).
   * - R2
     - high
     - The IPVM's winding loss grows with the secondary's load and the gain,
       and takes a fifth to a third of the port power at 50 fF.
     - The secondary drives six gates through 25 fF couplers, with the
       centre tap grounded for RF by 0.46 pF so that both ends swing alike.
       L1 is 150 nH to keep the magnetising current small.
     - ``sensitivity.loss_ipvm_pct`` (``field_loss_ipvm`` row, at most 12%).
   * - R3
     - high
     - A megohm of poly is an RC line at 915 MHz and loads the gates.
     - Each gate is biased to its own source through one back-to-back pair
       of pfet_01v8_lvt (W 0.42 um, L 0.4 um; gigaohms near 0 V, 0.32 to
       0.35 fF at each end). The pair conducts symmetrically at the RF swing it sees,
       so each gate follows its source's mean level. A pair of pfet_01v8
       conducts only near 1 V, and with it the bare chain swung between
       -0.6 and 3 V instead of settling.
     - ``sensitivity.loss_bias_pct``, taken from replicas of the pairs
       (``field_loss_bias`` row, at most 2%); the ``boost`` bench, whose
       bare chain settles; the overload bench's stress on the gate nets.
   * - R4
     - high
     - With each well on its source, the inner drain junctions forward-bias
       in the reverse half-cycle and return half the output.
     - Each nfet's p-well is on its anode and its deep n-well on its
       cathode. The top pfet's n-well is on VOUT.
     - ``sensitivity.reverse_xm1_ua`` to ``reverse_xm6_ua``.
   * - R5
     - high
     - An n-well inside one shared deep n-well shorts the top pfet to VOUT.
     - Every nfet has its own deep n-well on its cathode. The pfet stands
       outside any deep n-well.
     - The schematic's well diodes; netgen LVS of igr_core is pending with
       its layout (``igr_core_layout``).
   * - R6
     - high
     - At +10 dBm the shunt current arrives in RF-rate bursts and the shunt
       gate cannot slew from its idle bias, so VOUT overshoots.
     - 60 pF of MOS decoupling on VOUT. A 0.8 pF capacitor from VOUT to the
       shunt gate gives a fast path that needs neither VREF nor NBIAS, and an
       inverter of REF_OK holds the shunt gate low until the reference has
       settled, so that a slow start-up is not clamped.
     - ``overload`` bench, envelope from off to +10 dBm in 1 us, from just
       under onset and from every node at zero (``overload_vout``).
   * - R7
     - medium
     - The stress list left out the well junctions.
     - The chain's schematic carries each p-well, deep n-well and n-well
       junction as a kit diode. The stress figure takes every terminal pair
       of every kit device under the macro.
     - ``overload.stress_max`` with the worst device named in its log.
   * - R8
     - medium
     - An L-section to a high R_p allows little port capacitance, and the
       single match loses several decibels at -5 dBm.
     - One board match (series 72.5 nH at Q 40, shunt 0.566 pF) chosen at
       the -12 dBm operating point. The IPVM primary is inductive and
       absorbs part of the port capacitance.
     - ``sensitivity`` and ``efficiency`` print R_p, C_p, the inductor loss
       and the mismatch loss.
   * - R9
     - medium
     - A slow chain from a poor precharge needs more than a fixed run to
       settle, and a fixed 3 us run prints nothing.
     - Field benches run one transient in windows of 400 cycles, charge VOUT
       toward its estimated final level between windows, stop once the drift
       is under 0.1% per 200 cycles and fail after eight windows.
     - ``tests/test_measure.py`` (1.7 us time constant, 0.1 V offset,
       refused at 3 us); the ``windows`` and ``drift_pct`` figures.
   * - R10
     - medium
     - A 20 us start-up of the whole macro costs about half an hour of CPU.
     - The start-up bench stops at READY. Each bench's ``minutes`` is set
       from its measured CPU time, which the README records.
     - README, bench CPU table.
   * - R11
     - medium
     - The tester's load on ATEST would land on VREF.
     - vref_buffer, a follower from VDDT, copies VREF to the mux and sets
       the sink's unit current.
     - ``testmode`` bench, ATEST settling in step 4.
   * - S1
     - high
     - At start-up VOUT outruns VREF, so the divider tap lies above VREF and
       READY asserts near 0.6 V.
     - vref raises REF_OK once VREF has settled, and ready_det holds READY
       low until then.
     - ``ready_no_early_ramp`` (70 ns and 1 us ramps), ``ready_no_early_startup``
       (-12 dBm) and ``ready_no_early_overload`` (+10 dBm).
   * - S2
     - high
     - The limiter is never shown entering +10 dBm from a dead macro, where
       the reference and the idle bias are not yet running.
     - The overload bench also starts from every node at zero and takes both
       maxima over both runs. The fast path is the capacitor of R6.
     - ``overload_vout`` and ``overload_stress`` over both runs, both
       pending (6.29 to 7.02 V from zero).
   * - S3
     - high
     - The limiter's phase margin falls with a 1 nF storage capacitor,
       which users will fit.
     - The port table allows 10 pF to 1 nF. ``limiter_loop`` sweeps it with
       the shunt current and the chain impedance.
     - ``limiter_phase_margin``, pending at 28.6 degrees.
   * - S4
     - medium
     - No bench checks that the mux and sink do what the sequencer selects.
     - ``testmode`` steps the synthesised sequencer through the sequence and
       checks ATEST against the selected node and the sink current against
       its code.
     - ``testmode`` bench at every corner.
   * - S5
     - medium
     - The edge into the leakage screen removes the load and the limiter
       while RF may still be on, so VOUT passes 1.95 V.
     - Step 36 parks the mux and the sink with DIS low. The tester removes RF
       and forces 1.2 V there, and the leakage screen is step 37.
     - ``logic`` bench and the ``leakage`` bench, which run to step 37.

Review of the first transistor run
----------------------------------

The first run of the whole macro on transistors was reviewed in the same way
(F1 to F10), and the changes it asked for were read a second time (G1 to
G5). Where a row is still open its entry in ``signoff/pending`` holds the
best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - F1
     - high
     - The decoupling had VOUT on the drain of an off nfet, so VOUT carried
       about 11 pF, and the window loop's charge step assumed 75 pF.
     - Gate on VOUT. ``tools/vout_cap.py`` finds 55 to 57 pF on VOUT from
       0.9 to 1.8 V, and the charge step assumes 66 pF with the storage.
     - ``startup`` and ``overload`` at every corner, taken again; every field
       bench.
   * - F2
     - high
     - The limiter was held off until REF_OK, so VOUT reached 2.1 V in a
       -12 dBm start-up and 7 V at +10 dBm from zero.
     - A clamp beside the precise loop: a second 200/0.15 um shunt whose gate
       is driven from a pfet_01v8 and nfet_01v8 diode stack on VOUT through
       a tenfold mirror into 1 Mohm, armed while REF_OK and DIS are both low.
       A boost comparator and a port shunt (G4, G5) cover steps from steady
       state.
     - ``overload_vout`` and ``overload_stress`` over three starts at every
       corner; ``startup_vout_peak`` and ``startup_stress``.
   * - F3
     - high
     - REF_OK rose 13.8 us after a -12 dBm start at tt and not within 20 us
       at ss_cold, because the timer ran on the PTAT current.
     - The timer charges 0.5 pF through res_high_po once the start-up kick
       lets go, so it no longer rests on the PTAT current.
     - ``startup`` at every corner.
   * - F4
     - high
     - At -8 dBm into 20 kohm READY stayed high while VOUT fell from 0.90 to
       0.50 V.
     - A comparator with a pfet_01v8_lvt input pair on 0.48 uA of tail, about
       23 mV of hysteresis and 0.45 pF across the divider's top resistor.
       READY's pull-up is fed from the bias, and a check of VREF clears
       REF_OK until the reference core runs.
     - Brown-out cases of the ``detector`` bench at 1 V/us and 1 V/ms
       (``ready_down``, ``ready_down_mismatch``).
   * - F5
     - medium
     - Every reverse peak read 0, because ``@m...[id]`` follows the device's
       own source and drain.
     - A copy of each rectifier is driven from the real device's pins, and
       its anode current is read from a 0 V source in series.
     - ``tests/test_reverse.py`` (one nfet driven backwards must read a
       negative anode current); ``reverse_xm*`` figures of ``sensitivity``.
   * - F6
     - medium
     - A field bench stopped when VOUT settled while the gates still
       drifted 13 to 39 mV per 200 cycles.
     - The window loop runs on while any gate's mean drifts by more than
       the limit (as a share of VOUT), up to twelve windows, and the
       efficiency and core benches start from the shares where they settled
       at tt.
     - ``gate_drift_pct`` of every field bench, judged by its own rows
       (``sensitivity_gate_drift``, ``efficiency_gate_drift``,
       ``core_gate_drift``).
   * - F7
     - high
     - The boost bench never settled, and each chain's match was chosen at
       another chain's operating point.
     - One match rule for both chains, each precharged near its own level.
       Three recorded attempts at 1.5 (design notes).
     - ``boost`` at tt (``boost_gain`` pending at its best figure).
   * - F8
     - medium
     - ``ready_threshold_mismatch`` spanned 0.876 to 1.030 V; the
       reference's own spread was about 3.5% (1 sigma).
     - Source degeneration of 40 mV in each mirror leg of the reference and
       four times the mirror area bring its spread to 0.78%. The detector's
       loads and mirrors are at L 8, its input pair at twice the area, and
       the divider is centred for 0.944 V at tt.
     - ``ready_threshold_mismatch`` at every corner (0.914 to 0.989 V over
       the 30 samples of each).
   * - F9
     - low
     - The README's bench CPU times were two to four times those of a clean
       run.
     - The README gives each bench's CPU time from a named run.
     - README.
   * - F10
     - medium
     - The IPVM's windings are far above any on-chip winding at 915 MHz.
     - The multiplier stays a model outside the drawn core; the README
       states what the integrator supplies.
     - README, section The board.
   * - G1
     - high
     - The falling trip sat at 0.947 of the rising one, and the second stage
       and mirror node took about 1 us, so READY fell near 0.7 V at 1 V/us.
     - Hysteresis near 23 mV, 0.48 uA in the comparator, and a speed-up
       capacitor that makes the tap lead VOUT's share on a fast fall. The
       path from the crossing to READY still takes about 150 ns.
     - ``ready_down_mismatch`` over 30 samples at ss_cold.
   * - G2
     - medium
     - A bias-free low-VOUT detector cannot cover 0.85 to 1.0 V over the
       corners.
     - READY's pull-up is fed from the bias and its pull-down needs none;
       a bias-free stack clears REF_OK and the timer under about 0.5 V.
     - ``ready_held_low`` (dead starts into VOUT held at 0.3 to 0.85 V).
   * - G3
     - high
     - A reference-free clamp with a gain near 1 climbs 0.6 to 0.7 V from
       onset to 5 mA, and disabling the reference would re-arm it in the
       leakage screen.
     - The clamp's stack drives its shunt through a tenfold mirror, so the
       gate has gain. DIS opens the clamp together with the precise loop.
     - ``overload`` from zero at every corner; ``chain_leakage`` at ff_hot.
   * - G4
     - high
     - From steady state at -5 dBm the 12 nA driver slews the 1.15 pF shunt
       gate at about 10 mV/us.
     - A comparator on a tap 5% under the amplifier's, with VREF low-passed
       and a 0.2 pF lead from VOUT, drives about 10 uA into the clamp's gate
       once VOUT passes the precise level by about 60 mV. Its 0.26 uA tail
       keeps the limiter's idle draw under 0.3 uA.
     - The third start of the ``overload`` bench, from steady state at
       -5 dBm into 20 kohm.
   * - G5
     - high
     - A port shunt on the ground-referenced error node conducts only once
       the port swing is already too large.
     - A port shunt (nfet_01v8, W 40 um) across RFP and RFN. Its gate driver in
       the limiter copies both shunts at 1/200 of their current, four times
       into 3 Mohm, and swings to VOUT.
     - ``overload`` prints the chain's worst gate-cathode peak and the port
       amplitude.

Review of the corners run
-------------------------

The run that met every row at every corner with the chain drawn and
extracted was reviewed in the same way (H1 to H10), and the changes it asked
for were read a second time (J1 to J5). Where a row is still open its entry
in ``signoff/pending`` holds the best figure. The figures in these rows come
from the clean-clone CI run of commit 1ac0fce, with the drawn core extracted
and the other blocks on the schematic, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - H1
     - high
     - In a dead start at +10 dBm-class current (1 to 5 mA), REF_OK rose on
       its timer at 4.7 us at tt with VREF at 0.75 V against 0.452 V
       settled. The clamp was disarmed at that moment while the precise
       loop's divider sat far below VREF, so VOUT ran to 2.315 V and stayed
       above 1.9 V from 5.5 to 24 us (40 us at ss_cold). The overload bench
       stopped at 3 us, before REF_OK.
     - After REF_OK the clamp's sense stack also charges the precise
       shunt's gate, and a replica check (the clamp's shunt against the
       precise shunt's) sets a latch that disarms the clamp only once the
       precise shunt carries the current. Only REF_OK low clears the latch,
       so an idle precise shunt does not re-arm the clamp. The handover
       bench peaks at 1.55 to 1.69 V at 5 mA over the corners, and the whole
       macro's dead start at +10 dBm reaches READY at 4.7 to 6.6 us with VOUT
       under 1.86 V at every corner (``make overload-start`` at commit
       773bddb). REF_OK itself
       still rises on its timer with VREF high (0.748 V against 0.452 V at
       tt, handover bench, schematic, commit 6754385); that check stays open
       as ``refok_check``.
     - ``handover`` bench at every corner (rows ``handover_vout_peak`` and
       ``handover_ready_time``), and ``make overload-start``.
   * - H2
     - high
     - In a step from -5 dBm into 20 kohm to +10 dBm at ss_cold the port
       shunt's gate followed the shunts' replica current, so the port swung
       1.56 V differential and m4 saw 2.255 V from drain to gate.
     - A port detector (``port_det``), a five-diode pump from MID clocked
       by RFP and RFN with its bleed to MID, drives the port shunt's gate,
       wired-OR with the replica driver. It needs no VOUT, VREF, NBIAS,
       REF_OK or DIS. At ss_cold it holds the port near 1.25 to 1.28 V
       differential at +10 dBm (overload bench, commit 53a6d23), against
       1.56 V before, and the gate-cathode peak falls to 1.822 V. Two devices still pass 1.95 V there
       (``overload_stress``, open with its attempts).
     - Each overload start prints the port's differential peak and the
       port shunt's current, beside the worst gate-cathode peak.
   * - H3
     - high
     - The boost comparator tripped near 1.85 V, inside the precise loop's
       range at 5 mA, shared the steady current and relaxed against the
       clamp.
     - Three recorded attempts at a driver whose current rises with the
       error failed (a push stage wound the gate up, push and pull relaxed,
       a class AB stage peaked at 2.25 V at tt, in plain ngspice step runs of
       the schematic). The boost comparator stays,
       and ``overload_vout`` stays open with these attempts.
     - ``limiter_loop`` and the third overload start at every corner.
   * - H4
     - medium
     - m6's p+ to n-well junction, with the well on VOUT, was forward biased
       on every cycle (n5 up to 0.5 V above VOUT at ff_hot).
     - m6 stays a pfet, and its n-well follows the higher of n5 and VOUT
       through two cross-coupled pfets. m5's deep n-well moved to VOUT. The
       well then follows n5's peak, so it reaches 2.066 V against the
       substrate at tt (``sensitivity_well_stress``, open).
     - Sensitivity and efficiency at every corner, and the leakage screen.
   * - H5
     - medium
     - With VDDT at 1.98 V at ff_hot the level shifters' pull-downs, the
       mux and sink gates and the mux inverters saw 1.98 V.
     - VDDT spans 1.62 to 1.95 V, and the fast corner runs at 1.95 V. The
       test-mode bench prints the largest voltage across any device of the
       test path, held for 5 ns, against 1.95 V (row ``test_path_stress``).
     - ``testmode`` at every corner.
   * - H6
     - high
     - ready_no_early_overload printed 10 V when READY never rose, and it
       never rose in the overload bench's 3 us dead start, so the row
       passed while measuring nothing.
     - A run in which READY does not rise prints no figure, so its row
       fails. The row takes its figure from the handover bench, which runs
       through REF_OK and READY, and the whole macro's dead start prints
       VOUT at READY only from a READY that rose.
     - ``tests/test_handover.py`` (a trace whose READY never rises gives no
       figure), the ``handover`` bench and ``make overload-start``.
   * - H7
     - medium
     - The extraction holds no well diodes, so no row saw the drawn core's
       wells (startup_stress fell from 2.33 V on the schematic to 1.693 V
       extracted).
     - The start-up, sensitivity and overload benches read each well of
       the drawn core from the extracted run's nets (``wharfrect.measure``
       ``core_wells`` and ``well_stress``) and hold it to 1.95 V with a row
       each.
     - ``well_stress`` in the start-up and sensitivity benches.
   * - H8
     - high
     - Test mode entered with RF on at -12 dBm at tt let VOUT climb from
       1.55 to 2.02 V in 7 us once the sequence raised DIS, because DIS
       opens the precise loop and the clamp alike.
     - The port detector needs no DIS and stays armed in every step. A
       test-mode clamp in the limiter, armed by DIS itself and needing no
       reference, sinks 5 uA at 1.693, 1.763 and 1.576 V at tt, ss_cold and
       ff_hot (``testclamp`` bench). It draws 11.7 nA at 1.2 V at ff_hot, over
       the plan's 10 nA budget (quiescent bench, schematic, commit 6754385),
       and the leakage screen reads 67.6 nA there.
     - ``testmode_rf`` (RF on through the step that raises DIS) and the
       leakage screen at ff_hot.
   * - H9
     - high
     - With TMODE rising together with VDDT the sequencer never saw a
       reset. Its flip-flops came up high, all four mux channels closed at
       once and DIS latched.
     - A power-on reset on VDDT (``por``) holds the sequencer's reset until
       VDDT passes about 1.2 V (1.18 to 1.30 V over the corners, DC sweep of
       the schematic at commit d1fab9b), and the
       reset is TMODE and POR_N together, whatever order the tester uses.
     - The Icarus reset test with TMODE high from power-up, and
       ``testmode_rf`` (row ``testmode_power_reset``), whose sequencer
       lines must stay low before the first clock.
   * - H10
     - high
     - Under a light load (2.3 V behind 20 kohm) the clamp was handed over at
       REF_OK with VREF 41% high, and VOUT reached 2.096 V at ss_cold.
     - The handover waits for a settle check of VREF.
     - ``handover_light_vout_peak``, ``handover_vref_error``.
   * - J1
     - high
     - A port pump referenced to VSS would give the port shunt an onset
       that follows VOUT, because the port rides at MID.
     - The pump's bottom and its bleed are on MID. The knee (3 uA in the
       port shunt) lies at 0.79 to 1.04 V over the corners and VOUT
       (``port_knee`` bench). At ff_hot it sits 0.20 V above the port's own
       -12 dBm peak (0.59 V) with VOUT at 0.3 V, and 0.31 V with VOUT at
       1.5 V. In the -12 dBm start-up at ff_hot the port shunt's largest
       one-cycle mean was 0.029 uA.
     - The -12 dBm start-up at ff_hot prints the port shunt's current;
       efficiency at every corner.
   * - J2
     - high
     - An nfet top rectifier would have VOUT, which carries no RF, as its
       source and would lose the cathode's half of the boost.
     - m6 stays a pfet, with a well that follows the higher of n5 and VOUT.
     - Sensitivity at ss_cold.
   * - J3
     - high
     - Without the boost comparator, a step to +10 dBm from a true steady
       state at -5 dBm leaves only the feed-forward capacitor to lift the
       shunt gate. The third start began with REF_OK low, so the case was
       never seen.
     - The third overload start begins from the operating point at
       -5 dBm into 20 kohm with REF_OK high, the reference settled, the
       clamp handed over and the precise gate idle, and steps to +10 dBm in
       1 us. The driver of H3 was not built, so ``overload_vout`` stays
       open.
     - The third overload start at every corner.
   * - J4
     - high
     - The dead start to READY at +10 dBm costs about 60 CPU minutes at
       40 ps, and CI would have needed about 450 CPU minutes.
     - The whole macro's dead start is a make target outside CI (``make
       overload-start``). Each overload start runs as its own ngspice
       process, the start-up run stops 2 us past READY, the efficiency bench
       lost the replicas that no row reads, the core bench starts from each
       corner's own end state, the onset bench lets the solver choose its
       step, the RF test-mode case runs the analog macro alone, and the
       whole-macro decks use the KLU solver. The gates' slow settling was not
       cured: the bias pairs' floating n-wells move by femtoamps.
     - CI's CPU time on a clean clone (README, Bench CPU time).
   * - J5
     - medium
     - m5's deep n-well was tied to n5, which peaks 2.2 to 2.3 V above the
       substrate at -12 dBm.
     - m5's deep n-well is on VOUT, and the wells of the drawn core are held
       to 1.95 V.
     - ``well_stress`` in the sensitivity and overload benches.
