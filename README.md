# wharfrect

wharfrect is a 915 MHz RF-to-DC harvester macro for passive UHF RFID and
sensor-tag chips on SKY130. A differential Dickson chain of six rectifiers
turns the RF at its port into a DC supply, VOUT, for the tag. Its chain is an
in-phase gate-boosting rectifier: a passive in-phase voltage multiplier (IPVM)
drives the gate of every rectifier with a swing that is larger than, and in
phase with, that device's own drain-source swing. The boosted gate lowers the
effective threshold and the forward resistance, and it deepens the reverse
cut-off in the same stroke. A reference, a READY detector and a shunt limiter
run from VOUT. A production tester can observe each stage, the reference and
VOUT on one analog pin and load VOUT with a binary-weighted sink.

## Block diagram

```
            board (bench only)                    wharfrect_analog
  50 ohm src --[L-section, Q_L 40]--+-- RFP --+------------------+
                                    +-- RFN --+                  |
                                              |      ipvm: C1, 1:2 transformer,
                                              |      centre tap grounded for RF
                                              |                  | GP, GN, CT
                                              +-- igr_core (drawn): 3-stage differential Dickson
                                                  (5 nfet_01v8_lvt in own deep n-wells,
                                                   top pfet_01v8 whose n-well follows
                                                   the higher of n5 and VOUT), C_A/C_B 0.7 pF,
                                                   C_C 25 fF, pseudo-resistor gate bias
                                                    | S1 S2             | VOUT --> storage C (off macro)
   vref --> ready_det --> READY                     |                   |   + 60 pF decap
     +----> limiter: precise shunt on VREF, <-------+-------------------+
            reference-free clamp with its handover latch,
            VREF settle check that holds the handover,
            boost comparator, test-mode clamp armed by DIS
            +--> PORT_GATE --> port_shunt across RFP, RFN
   port_det: pump on RFP, RFN from MID --> PORT_GATE (wired-OR)
   VDDT --> por --> POR_N
   VDDT, TMODE, TCLK, POR_N --> sequencer --> level_shift --> test_mux --> ATEST
                                      vref_buffer (VDDT) --+  +--> load_sink (on VOUT)
                                                  +--> DIS (vref, ready_det, limiter)
```

The top cell `wharfrect` holds `wharfrect_analog`, the power-on reset `por` and
the `sequencer`, which is synthesised to sky130_fd_sc_hd cells.

## Results

The table below holds every row of `signoff/wharfrect.toml` and
`signoff/igr_core.toml` at each corner, as the clean-clone CI run named under
Bench CPU time left them in `build/signoff/*/spec/values.csv`
(`tools/ci_tables.py --write` copies them here). igr_core is drawn, and its
extraction stands behind igr_core in every bench; the other blocks are
schematics, and the boost row compares two schematics by its definition.
A range is the spread over a row's mismatch samples or runs, and an empty
cell is a corner that the row does not name. The rows not met are listed with
their best figure, their reason and their attempts in `signoff/pending`, which
`signoff run` prints.

<!-- results: written by tools/ci_tables.py -->
| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| boost_gain | at least 1.5 V/V | 0.526 V/V |  |  |
| chain_leakage | at most 100 nA |  |  | 69.71 nA |
| core_efficiency | at least 12 % | 21.46 % | 21.81 % | 22.17 % |
| core_gate_drift | at most 0.1 % | 0.05591 % | 0.09207 % | 0.01534 % |
| efficiency | at least 12 % | 18.84 % | 19.23 % | 19.14 % |
| efficiency_gate_drift | at most 0.1 % | 0.05003 % | 0.1924 % | 0.04574 % |
| efficiency_stretch | at least 20 % (stretch) | 18.84 % | 19.23 % | 19.14 % |
| field_loss_bias | at most 2 % | 0.08466 % | 0.01446 % | 1.215 % |
| field_loss_ipvm | at most 12 % | 30.04 % | 35.8 % | 28.54 % |
| flow_hold_slack | at least 0 ns | 0.106 ns |  |  |
| flow_setup_slack | at least 0 ns | 13.14 ns |  |  |
| flow_violations | at most 0 violations | 0 violations |  |  |
| function_tt | at least 1 V | 1.744 V |  |  |
| handover_light_vout_peak | at most 1.9 V | 1.85 V | 1.883 V | 1.757 V |
| handover_ready_time | at most 20 us | 5.139 us | 6.092 us | 4.316 us |
| handover_vout_peak | at most 1.9 V | 1.615 V | 1.687 V | 1.546 V |
| handover_vref_error | at most 3 % | 0.5192 % | 0.4586 % | 0.7214 % |
| leakage_screen_state | at least 1 flag |  |  | 1 flag |
| limiter_clamp_onset | at least 1.1 V | 1.405 V | 1.561 V | 1.153 V |
| limiter_clamp_onset_mismatch | at least 1.1 V | 1.393 to 1.42 V (30 runs) |  |  |
| limiter_full_current | at most 1.9 V | 1.806 V | 1.865 V | 1.736 V |
| limiter_full_current_mismatch | at most 1.9 V | 1.767 to 1.848 V (30 runs) |  |  |
| limiter_phase_margin | at least 45 deg | 50.1 deg | 52.22 deg | 54.36 deg |
| logic_checks | at least 1 checks | 5.567e+04 checks |  |  |
| logic_failures | at most 0 failures | 0 failures |  |  |
| logic_gates_failures | at most 0 failures | 0 failures |  |  |
| logic_reset_unknown | at most 0 outputs | 0 outputs |  |  |
| overload_gate_cathode | at most 1.95 V | 1.742 V | 1.822 V | 1.614 V |
| overload_steady_start | at least 0.9 V/V | 1 V/V | 1 V/V | 1 V/V |
| overload_stress | at most 1.95 V | 1.932 V | 2.045 V | 1.868 V |
| overload_vout | at most 1.9 V | 1.912 V | 1.977 V | 1.842 V |
| overload_well_stress | at most 1.95 V | 2.296 V | 2.348 V | 2.192 V |
| port_detector_draw | at most 1 uW | 0.4553 uW | 0.4833 uW | 0.3906 uW |
| port_knee_high | at most 1.1 V | 0.9746 V | 1.044 V | 0.8991 V |
| port_knee_low | at least 0.75 V | 0.8853 V | 0.9831 V | 0.7931 V |
| port_knee_margin | at least 0.1 V | 0.3085 V | 0.3366 V | 0.3069 V |
| port_loop_overshoot_again | at most 10 % | 7.471 % | 7.681 % | 6.864 % |
| port_loop_overshoot_down | at most 10 % | 2.559 % | 1.6 % | 5.198 % |
| port_loop_overshoot_up | at most 10 % | 10.01 % | 10.89 % | 10.8 % |
| port_loop_residual_down | at most 2 % | 0.4161 % | 0.6116 % | 0.4909 % |
| port_loop_residual_up | at most 2 % | 0.6392 % | 0.7269 % | 0.5514 % |
| port_loop_settle_again | at most 50 cycles | 21.2 cycles | 21.2 cycles | 21.2 cycles |
| port_loop_settle_down | at most 50 cycles | 19.2 cycles | 19.2 cycles | 22.2 cycles |
| port_loop_settle_up | at most 50 cycles | 21.05 cycles | 22.05 cycles | 21.05 cycles |
| port_shunt_idle | at most 1 uA | 5.083e-06 uA | 1.165e-06 uA | 7.448e-05 uA |
| quiescent | at most 3 uA | 2.302 uA |  |  |
| quiescent_disabled | at most 40 nA |  |  | 31.87 nA |
| ready_down | at least 0.85 V | 0.8284 V | 0.7885 V | 0.8483 V |
| ready_down_mismatch | at least 0.85 V |  | 0.7635 to 0.8185 V (30 runs) |  |
| ready_held_low | at most 0.1 V/V | 0.03423 V/V | 0.03362 V/V | 0.05174 V/V |
| ready_hysteresis | at least 0.02 V | 0.02736 V | 0.02709 V | 0.02277 V |
| ready_no_early_overload | at least 0.9 V | 1.568 V | 1.672 V | 1.426 V |
| ready_no_early_ramp | at least 0.9 V | 1.899 V | 1.899 V | 1.899 V |
| ready_no_early_startup | at least 0.9 V | 1.296 V | 1.141 V | 1.172 V |
| ready_threshold | at least 0.9 and at most 1 V | 0.9439 V | 0.9622 V | 0.9401 V |
| ready_threshold_mismatch | at least 0.9 and at most 1 V | 0.9305 to 0.9683 V (30 runs) |  |  |
| sensitivity | at least 1 V | 1.744 V | 1.795 V | 1.66 V |
| sensitivity_gate_drift | at most 0.1 % | 0.2307 % | 0.1708 % | 0.004939 % |
| sensitivity_m15 | at least 1 V (stretch) | 1.512 V | 0.9177 V | 1.318 V |
| sensitivity_ready | at least 0.9 V/V | 1 V/V | 1 V/V | 0.9999 V/V |
| sensitivity_well_stress | at most 1.95 V | 2.066 V | 1.94 V | 1.888 V |
| startup | at most 20 us | 9.722 us | 16.13 us | 7.635 us |
| startup_port_shunt | at most 10 uA | 0.007511 uA | 0.002258 uA | 0.02826 uA |
| startup_stress | at most 1.95 V | 1.429 V | 1.261 V | 1.439 V |
| startup_vout_peak | at most 1.9 V | 1.429 V | 1.197 V | 1.319 V |
| startup_well_stress | at most 1.95 V | 1.52 V | 1.524 V | 1.565 V |
| test_path_stress | at most 1.95 V | 1.807 V | 1.63 V | 1.95 V |
| testmode_atest | at most 2 mV | 0.9184 mV | 0.9111 mV | 1.049 mV |
| testmode_clamp_level | at most 1.9 V | 1.693 V | 1.763 V | 1.576 V |
| testmode_logic | at most 0 lines | 0 lines | 0 lines | 0 lines |
| testmode_mux_off | at most 5 nA | 0.006556 nA | 0.004909 nA | 0.05666 nA |
| testmode_power_reset | at most 0 lines | 0 lines | 0 lines | 0 lines |
| testmode_power_step1 | at most 0 lines | 0 lines | 0 lines | 0 lines |
| testmode_rf_held | at most 10 mV | 51.02 mV | -0 mV | 61.97 mV |
| testmode_rf_vout | at most 1.9 V | 1.834 V | 1.828 V | 1.799 V |
| testmode_settle | at most 2 us | 0.7866 us | 1.209 us | 0.5895 us |
| testmode_sink | at most 20 % | 1.628 % | 13.06 % | 13.15 % |
| testmode_sink_off | at most 10 nA | 0.04022 nA | 0.0376 nA | 0.1027 nA |
| testmode_vref_2us | at most 2 mV | 0.9156 mV | 0.8947 mV | 1.049 mV |
| testmode_vref_glitch | at most 2 mV | 0.7846 mV | 0.5645 mV | 1.122 mV |
| vref_spread | at most 4 % | 1.352 % | 1.424 % | 1.374 % |
<!-- end of results -->

The whole macro's dead start at +10 dBm through REF_OK and READY is too long
for CI (30 us at 40 ps). `make overload-start` runs it at the three corners
outside CI and writes `doc/overload_start_results.rst`, with the commit and
the CPU time of its run. Its run at commit 773bddb (extracted core, 221 CPU
minutes for the three corners), before the limiter's handover waited for
VREF to settle, gave:

| Corner | REF_OK | READY | VOUT at READY | VOUT peak in 30 us | Stress |
|---|---|---|---|---|---|
| tt | 5.32 us | 5.54 us | 1.547 V | 1.565 V | 1.914 V |
| ss_cold | 6.25 us | 6.58 us | 1.657 V | 1.659 V | 2.106 V (over 1.95 V) |
| ff_hot | 4.55 us | 4.69 us | 1.417 V | 1.856 V | 1.856 V |

READY rises at every corner with VOUT under 1.9 V throughout. The stress at
ss_cold passes 1.95 V, as in the overload bench's dead start
(overload_stress).

`make mid-start` runs the same start at -5 dBm into 2 uA at ss_cold for
60 us and writes `doc/dead_start_m5dbm_results.rst`. Its run at commit
1a0d25d (extracted core, 59 CPU minutes) gave REF_OK at 6.95 us, READY at
7.12 us with VOUT at 1.648 V, and the handover at 50.5 us with VREF
0.23% above its value at 60 us. VOUT peaked at 1.710 V at 51.6 us, with a
worst stress of 1.770 V. The run ends 9.5 us after the handover. Under a
light load VOUT then relaxes between the precise level and the boost
comparator's, up to 1.883 V at ss_cold in the handover bench's light run
(schematic, CI run of commit 1a0d25d; row precise_driver in `signoff/pending`).

## Ports

| Port | Type | Domain | Function |
|---|---|---|---|
| RFP, RFN | RF input | floating | Differential input from the off-chip L-section. The common mode is set on chip from the chain's mid node. |
| VOUT | supply output | harvested | 0.9 to 1.8 V in use. The shunt limiter holds it under 1.9 V, at 1.74 to 1.87 V with 5 mA in its shunt over the corners (row limiter_full_current), and two peaks pass 1.8 V: the overload step's (overload_vout) and the relaxation after the handover under a light load, up to 1.883 V at ss_cold (handover bench, schematic, CI run of commit 1a0d25d; precise_driver). The whole macro's start at -5 dBm into 2 uA at ss_cold peaked at 1.710 V (`make mid-start`, commit 1a0d25d, extracted core). The storage capacitor is off the macro and may be 10 pF to 1 nF. |
| READY | output | VOUT | High once VOUT has risen through 0.9 to 1.0 V, with hysteresis, and never before REF_OK, the reference's start-up timer. While VREF is still settling the threshold lies higher: VREF was 16%, 1.3% and 20% over its settled level at tt, ss_cold and ff_hot when READY rose in the -12 dBm start-up (startup bench, extracted core, CI run of commit bac21d7). |
| ATEST | analog output | VOUT | Test mux output, open in the field. |
| TCLK | input | VDDT | Tester clock, 50 MHz at most. |
| TMODE | input | VDDT | Low is field operation and holds the sequencer in reset. High runs the test sequence. A power-on reset on VDDT also holds the sequencer until VDDT passes about 1.2 V, so TMODE may rise together with VDDT. |
| VDDT | supply | 1.62 to 1.95 V | Test-logic supply, 0 V in the field. |
| VSS | ground | | Substrate and chain ground. |

## Using the project

You need the sky130A PDK under `$PDK_ROOT`, ngspice, Yosys, Icarus Verilog,
Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off
command of this machine. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Runs the main job: the sensitivity bench at the typical corner, which prints VOUT, READY (as V(READY)/VOUT) and the efficiency. |
| `make check` | Builds everything from source (the bench decks, the synthesised sequencer), runs the pytest suite and then `signoff run` on every configuration in `signoff/`. This is the test command that CI runs. |
| `make gmid` | Regenerates the gm/ID tables in `gmid/` from the PDK. |
| `make benches` | Regenerates the windowed field bench decks from `tools/make_benches.py`. |
| `make match` | Runs `tools/find_match.py` for both chains of the boost bench at tt, from their present boards. |
| `make match-board` | Runs `tools/find_match.py` for the product board on the whole macro at ss_cold, from its present values. |
| `make layout` | Writes the drawn core, `build/gds/igr_core.gds`, from `layout/igr_core.py`. `make check` builds it before sign-off. |
| `make layout-png` | Draws `doc/igr_core.png` from that GDS. |
| `make pair-sweep` | Prints the loss, restoring conductance and end capacitance of the gate-bias pair over L, RF swing and corner (`tools/pair_sweep.py`). |
| `make vout-cap` | Prints the small-signal capacitance on the macro's VOUT at 0.5 to 1.8 V and every corner (`tools/vout_cap.py`). |
| `make overload-start` | Runs the whole macro's dead start at +10 dBm through REF_OK and READY at tt, ss_cold and ff_hot, each corner in its own copy of the project, and writes `doc/overload_start_results.rst` (`tools/overload_start.py`, outside CI, about an hour and a half of wall time). |
| `make mid-start` | Runs the same start at -5 dBm for 60 us at ss_cold, through the limiter's handover, and writes `doc/dead_start_m5dbm_results.rst` (outside CI). |
| `make crossings` | Runs each block's own bench at the five crossings of the ranges in `crossings/wharfrect.toml` and writes `doc/crossings_results.rst` (`tools/crossings.py`, outside CI, about an hour). |

## The board

Every field bench drives the macro from a floating 50 ohm source whose
open-circuit amplitude follows the available power and ramps up over 20 RF
cycles. An off-chip L-section sits between the source and the port: a series
inductor, split over both legs, with a Q of 40 at 915 MHz, and a capacitor
across the port. The storage capacitor is 10 pF.

The board is the conjugate match of the whole macro's port, with the drawn
core's extraction, at -12 dBm into 2 uA at ss_cold, the corner with the least
margin, and with the inductor's loss included. `tools/find_match.py macro`
finds it by repeating match and run in plain ngspice until neither part moves
by 1% in a round whose VOUT has settled (`make match-board`, once a
`signoff sim` of the sensitivity bench has left the extraction in
`build/signoff`). From 89.3 nH and 0.416 pF it settled in two rounds at
VOUT 1.643 V, where the port showed 4.93 kohm and -70.9 fF (the IPVM's primary
is inductive), on 76.05 nH and 0.466 pF. At tt the same search came to
71.4 nH and 0.496 pF after three rounds, with VOUT at the limiter's level, and
was stopped there. The values are set once,
in `spice/board.spice`, and every field bench takes them from there.

The boost bench compares two bare chains, both from the schematic (the deck
carries its own copy of igr_core's schematic, since every other bench gets the
drawn core's extraction), and each has its own board by one rule: the
conjugate match of its own port at its own operating point, -12 dBm into
2 uA, with the inductor's loss included. `tools/find_match.py` finds it by
repeating match and run at tt, on the schematic in plain ngspice, until
neither part moves by 1% in a round whose VOUT has settled (`make match`
starts it from the present boards). Its last rounds gave:

| Chain | Operating point | Port R_p, C_p | Series inductor | Board capacitor |
|---|---|---|---|---|
| gate-boosted (IPVM and igr_core) | 2.93 V | 5.04 kohm, -178 fF | 76.8 nH | 0.569 pF |
| diode-connected | 5.51 V | 68.3 kohm, 10 fF | 205.5 nH | 0.137 pF |

Each chain starts the boost bench at the level and node shares where the
search left it. In the `signoff sim` run of the boost bench at tt (schematic)
the chains settled at 2.929 and 5.564 V in three windows, each match lost
0.011 dB, and the inductor took 22% and 59% of the available power.

### What you supply off the macro

| Part | Value used in every bench |
|---|---|
| Series inductor of the L-section | 76.05 nH, split over both legs, Q 40 at 915 MHz |
| Shunt capacitor across RFP and RFN | 0.466 pF |
| IPVM transformer | L1 150 nH, L2 600 nH (two 150 nH halves about a centre tap), k 0.8, Q 15 at 915 MHz |
| Storage capacitor on VOUT | 10 pF to 1 nF |

The windings of the IPVM (150 to 600 nH) are far above what can be drawn on
chip at 915 MHz, so the multiplier is a model outside the drawn core, and its
transformer is yours to supply. Its secondary resonates with the chain's gate
load, about 40 fF, near 1.03 GHz. The gate swing stays in phase with the
drain swing only while that resonance lies above 915 MHz, so the winding may
add at most about 10 fF of its own capacitance across the secondary.

## Field benches

ngspice has no harmonic balance, so every field figure comes from a transient
with VOUT precharged. The chain's nodes, gates and secondary start from shares
of VOUT (in the core and efficiency benches, the shares where the core bench
settled at each corner, the drawn core's floating wells included, except the
efficiency bench at ss_cold, which starts where its own last run ended, and in
the boost bench, the shares where that bench settled at tt). The limiter's
handover latch starts set and its precise shunt's gate at 0.3 V, as in a tag
whose precise loop has carried the current. One transient runs in
windows of 400 RF cycles. At the end of each window the bench judges the
drift of VOUT and of every gate's mean level over the last 200 cycles, the
gates' as a share of VOUT. While VOUT drifts by more than 0.3% (0.1% in the
-15 dBm bench, where VOUT crawls), it charges VOUT for 20 cycles toward an
estimate of its final level (an exponential through the window's tail, or a
secant across windows). The charge is sized for 66 pF, the storage and the
55 to 57 pF that `tools/vout_cap.py` (`make vout-cap`) finds on the macro's
VOUT from 0.9 to 1.8 V. Every other node settles by itself, so the limiter
and the gate bias keep their real dynamics. The bench stops once VOUT and
every gate drift by less than 0.7 of the limit of 0.1% per 200 cycles and
gives up after twelve windows. The benches step at 20 ps, because at 40 ps the
core bench's gates no longer settled, except the -15 dBm bench, whose only
row is a stretch figure of VOUT, at 40 ps. The run is written to a raw file, and
`bench/field_post.py` computes the figures from its last 200 cycles with
`wharfrect.measure`, which refuses a record whose VOUT drifts by more than
the limit. The worst gate drift is a figure of its own, judged by its own
rows. The gates settle through their bias pairs with a time constant near
1800 cycles at tt, and at ss_cold each pair's floating n-well drifts for tens
of microseconds, so a bench whose precharge is far from its level runs out of
windows.

ngspice signs a MOS channel current by the device's own source and drain,
which swap when a device conducts backwards, and leaves the junctions out.
So no loss or reverse current is taken from the devices themselves. The
sensitivity bench holds a copy of each bias pair and of each
rectifier, driven by the voltages at the real device's pins, with a 0 V
source in series with the copy's anode (or the pair's ends). The bias loss
and each rectifier's reverse peak are read from those currents
(`tests/test_reverse.py` drives one rectifier backwards and must read a
negative anode current).

## Test mode

The sequencer counts TCLK rising edges while TMODE is high and holds its last
step. TMODE low resets it, which is field operation. A power-on reset on VDDT
holds it in reset until VDDT passes about 1.2 V (1.18 to 1.30 V over the
corners, DC sweep of the schematic at commit d1fab9b), so you may raise TMODE
before, with or after VDDT.

| Step | ATEST | Load sink | DIS | Use |
|---|---|---|---|---|
| 0 (TMODE low) | open | off | 0 | Field operation |
| 1 to 3 | S1, S2, VOUT | off | 0 | Stage screen with RF on |
| 4 | VREF (buffered) | off | 0 | Reference screen |
| 5 to 35 | VOUT | codes 1 to 31 | 0 | Output power screen |
| 36 | open | off | 0 | Park: remove RF and force 1.2 V on VOUT before the next edge |
| 37 (held) | open | off | 1 | Leakage screen: RF off, 1.2 V forced on VOUT |

VREF settles over tens of microseconds after VOUT reaches its level, and the
sink's units settle with it. So in step 4, wait until ATEST has settled before
you read the reference or step on to the sink codes. In the handover bench,
the chain's stand-in source ramps in 1 us, the limiter's clamp then holds VOUT
at 1.4 to 1.7 V, and VREF carries the reference, the READY detector and the
limiter's settle check. There VREF first came within 1% of its value at 80 us
21 to 22 us after VOUT passed 1.2 V at ff_hot, 26 to 27 us at tt and 33 to
34 us at ss_cold (1 mA and 5 mA runs, schematic, `signoff sim` at commit
eed2868). That bench leaves out vref_buffer's input, and its VOUT is higher
than the 1.2 V of the leakage screen, so these times are not a bound for your
wait.

You must remove RF and force VOUT in step 36, because the leakage screen
reads the chain with no RF. DIS opens the precise loop and the clamp, but the
port detector needs no DIS, and a weak test-mode clamp, armed by DIS, holds
VOUT under 1.9 V if RF at -12 dBm is left on (the testmode_rf bench peaks at
1.80 to 1.84 V over the corners in the CI run of commit 1ac0fce, extracted
core). VOUT does not hold one level, though. It falls back after its peak, and
3.2 us after DIS it was at 1.67 V at tt and 1.58 V at ff_hot and rising again
(commit 090b914) (row testmode_rf_held in `signoff/pending`).

## Bench CPU time

CI's whole run, `.ci/run` on a clean clone of commit 1a0d25d with an empty
HOME on this machine's eight cores, took 29.8 minutes of wall time and 180.4
CPU minutes (177.7 user and 2.6 system, from `time`). That is under the 200
CPU minutes in which a two-core machine would end within 120 minutes; on two
cores you can expect about 90 minutes of wall time. Two runs of `make
mid-start` (one ngspice process each) shared the machine with that CI run.

The table gives, for each bench and corner, the wall minutes of its runs in
that CI run, summed over mismatch samples, from each run folder's files (the
command file to the last output). Each ngspice run has one thread and shared
the cores with other runs, so these are upper bounds of each run's CPU time,
except for overload, whose one run holds three ngspice processes. The Icarus
and flow commands leave no timed run files, so their rows read near zero.

<!-- bench times: written by tools/ci_tables.py -->
| Bench | tt | ss_cold | ff_hot | Runs |
|---|---|---|---|---|
| boost | 0.5 |  |  | 1 |
| core | 0.4 | 0.8 | 0.3 | 3 |
| detector | 2.7 | 0.1 | 0.1 | 33 |
| detector_events | 0.4 | 11.2 | 0.3 | 33 |
| efficiency | 16.6 | 18.2 | 6.0 | 3 |
| flow | 1.6 |  |  | 1 |
| handover | 1.0 | 0.9 | 1.0 | 3 |
| leakage |  |  | 2.6 | 1 |
| limiter_loop | 1.1 | 1.9 | 1.4 | 3 |
| logic | 0.0 |  |  | 1 |
| logic_gates | 0.0 |  |  | 1 |
| onset | 2.5 | 0.1 | 0.1 | 33 |
| overload | 9.7 | 10.4 | 9.0 | 3 |
| port_knee | 3.4 | 3.4 | 3.2 | 3 |
| port_loop | 1.6 | 1.8 | 1.3 | 3 |
| quiescent | 0.1 |  | 0.1 | 2 |
| sensitivity | 19.3 | 19.7 | 3.4 | 3 |
| sensitivity15 | 5.9 | 6.2 | 6.2 | 3 |
| startup | 6.7 | 16.0 | 5.8 | 3 |
| testclamp | 0.0 | 0.0 | 0.0 | 3 |
| testmode | 1.2 | 1.0 | 1.0 | 3 |
| testmode_power | 0.2 | 0.1 | 0.1 | 3 |
| testmode_rf | 2.2 | 2.0 | 2.2 | 3 |
| vref | 0.2 | 0.3 | 0.2 | 3 |
| sum of the runs' wall times | | | | 216 minutes |
<!-- end of bench times -->

CPU time of single `signoff sim` runs while developing, user plus system
from `time`, with two to six other simulations on the machine (commits as
named):

| Bench | Corner | CPU minutes | Commit |
|---|---|---|---|
| sensitivity (twelve windows) | tt, ss_cold, ff_hot | 18.2, 22.7, 4.7 | 090b914 |
| efficiency | ss_cold (twelve windows) | 17.7 | e9400bb |
| startup | ss_cold, ff_hot | 19.0, 8.6 | 090b914 |
| overload (three starts) | tt, ss_cold, ff_hot | 22.4, 22.8, 21.4 | 53a6d23 |
| port_knee, port_loop | tt | 7.6, 2.2 | e9400bb (before KLU in these decks) |
| detector, 30 samples | tt | 2.6 | e9400bb |
| detector_events, 30 samples | ss_cold | 14.4 | e9400bb |
| onset, 30 samples | ss_cold | 2.7 | e9400bb |
| testmode, testmode_rf, testmode_power | tt | 1.9, 2.6, 0.25 | e9400bb, 090b914 |
| limiter_loop, handover, vref, quiescent, testclamp | tt | 0.7, 0.4, 0.25, 0.1, 0.06 | e9400bb |
| core (signoff/igr_core.toml) | tt | 0.45 | b7225b8 |

Each bench's `minutes` in `signoff/wharfrect.toml` is a wall-time limit and
leaves room for a machine whose every core is busy.

## Repository

Files are one block each in `spice/`, hand-written, with the reason for each
size beside the device. The drawn core's gdstk script is in `layout/`, and a
picture of it is `doc/igr_core.png`. Benches are in `bench/`, the sequencer
in `rtl/`, the measurement module in `wharfrect/`, the crossing corners in
`crossings/`, and the design review, the design notes and the crossing
results in `doc/`.

![igr_core layout](doc/igr_core.png)
