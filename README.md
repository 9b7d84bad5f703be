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
                                                   top pfet_01v8), C_A/C_B 0.7 pF,
                                                   C_C 25 fF, pseudo-resistor gate bias
                                                    | S1 S2             | VOUT --> storage C (off macro)
   vref --> ready_det --> READY                     |                   |   + 60 pF decap
     +----> limiter: precise shunt on VREF, <-------+-------------------+
            reference-free clamp, boost comparator
            +--> PORT_GATE --> port_shunt across RFP, RFN
   port_det: pump on RFP, RFN from MID --> PORT_GATE (wired-OR)
   VDDT, TMODE, TCLK --> sequencer --> level_shift --> test_mux --> ATEST
                                      vref_buffer (VDDT) --+  +--> load_sink (on VOUT)
                                                  +--> DIS (vref, ready_det, limiter)
```

The top cell `wharfrect` holds `wharfrect_analog` and the `sequencer`, which is
synthesised to sky130_fd_sc_hd cells.

## Results

The figures below come from `signoff sim` runs, one bench at one corner, on
2026-12-21. igr_core is drawn, and its extraction stands behind igr_core in
every bench; the other blocks are schematics, and the boost row compares two
schematics by its definition. The runs were made on the product board of
`spice/board.spice` as the design moved through these commits:

| Commit | Benches |
|---|---|
| 4909700 (the merged reference, detector and limiter) | sensitivity at tt and ss_cold, startup, onset, quiescent, limiter_loop at tt, detector's nominal at tt |
| ca8be92 (the reference's mirror gates held under DIS) | leakage |
| d22a249 | efficiency, core (signoff/igr_core.toml) |
| 52f0a72 (the test mux's stage filters) | overload at ss_cold |
| 839dc60 | testmode at ss_cold and ff_hot |
| 362300a (the detector's own branch) | detector with its 30 samples, detector_events, vref |
| 55ea6d6 (the board matched again) | sensitivity at ff_hot, overload at tt and ff_hot |

A figure in parentheses with a commit comes from that commit instead. An
empty cell is a corner that the row does not name; quiescent is judged at tt
alone, and its ff_hot figure is shown in parentheses. Mismatch rows use 30
fixed-seed samples. `signoff run` in CI judges every row again. The model is
not built yet (model_m12 and model_m5). The logic and flow rows were not run
again, because the sequencer has not changed since the last CI run (55451
checks, no failure, no unknown output after reset; no route violation,
13.10 ns of setup and 0.10 ns of hold slack).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt: VOUT at -12 dBm into 2 uA, whole macro | at least 1.0 V | 1.746 V (8884f16) | 1.799 V (8884f16) | 1.661 V (8884f16) |
| sensitivity: VOUT at -12 dBm into 2 uA | at least 1.0 V | 1.746 V (8884f16) | 1.799 V (8884f16) | 1.661 V (8884f16) |
| sensitivity_ready: V(READY)/VOUT | at least 0.9 | 1 (8884f16) | 0.99995 (8884f16) | 0.99994 (8884f16) |
| sensitivity_gate_drift: worst gate drift | at most 0.1% | 0.2393 % (8884f16) | 0.1799 % (8884f16) | 0.005457 % (8884f16) |
| field_loss_ipvm: IPVM winding loss at -12 dBm | at most 12% | 29.56 % (8884f16) | 34.75 % (8884f16) | 28.36 % (8884f16) |
| field_loss_bias: bias-pair loss at -12 dBm | at most 2% | 0.08253 % (8884f16) | 0.01407 % (8884f16) | 1.208 % (8884f16) |
| sensitivity_m15 (stretch): VOUT at -15 dBm | at least 1.0 V | not run | not run | not run |
| efficiency at -5 dBm into 20 kohm | at least 12% | 19.34 % (4178073) | 19.78 % (4178073) | 19.49 % (4178073) |
| efficiency_stretch | at least 20% | 19.34 % (4178073) | 19.78 % (4178073) | 19.49 % (4178073) |
| efficiency_gate_drift | at most 0.1% | 0.04837 % (4178073) | 0.2074 % (4178073) | 0.03092 % (4178073) |
| core_efficiency: drawn chain alone, -5 dBm into 20 kohm | at least 12% | 21.46 % (8884f16) | 21.81 % (8884f16) | 22.17 % (8884f16) |
| core_gate_drift | at most 0.1% | 0.05591 % (8884f16) | 0.09207 % (8884f16) | 0.01534 % (8884f16) |
| overload_vout at +10 dBm, worst of three starts | at most 1.9 V | 1.502 to 1.919 V | 1.543 to 1.986 V | 1.382 to 1.7 V |
| overload_stress at +10 dBm, worst of three starts | at most 1.95 V | 2.385 V (test mux, before its filters) | 2.255 V | 2.167 V (test mux, before its filters) |
| overload_gate_cathode at +10 dBm | at most 1.95 V | 2.134 V | 2.255 V | 1.961 V |
| ready_no_early_overload: VOUT at READY, +10 dBm from zero | at least 0.9 V | 9.996 V | 9.995 V | 9.997 V |
| startup: -12 dBm from zero to READY | at most 20 us | 9.408 us (8884f16) | 14.47 us (8884f16) | 7.567 us |
| ready_no_early_startup: VOUT at READY | at least 0.9 V | 1.337 V (8884f16) | 1.233 V (8884f16) | 1.169 V |
| startup_vout_peak: VOUT peak, run on past READY | at most 1.9 V | 1.508 V (8884f16) | 1.327 V (8884f16) | 1.545 V |
| startup_stress | at most 1.95 V | 1.512 V (8884f16) | 1.332 V (8884f16) | 1.545 V |
| startup_well_stress: any well junction of the drawn core | at most 1.95 V | 1.577 V (8884f16) | 1.585 V (8884f16) | not run |
| sensitivity_well_stress: any well junction of the drawn core | at most 1.95 V | 2.070 V (8884f16) | 1.931 V (8884f16) | 1.892 V (8884f16) |
| boost_gain against the diode-connected chain (schematic) | at least 1.5 | 0.526 (0eeff1b) | | |
| chain_leakage, leakage screen | at most 100 nA | | | 37.69 nA (8884f16) |
| leakage_screen_state | at least 1 | | | 1 |
| quiescent at VOUT of 1.2 V | at most 3 uA | 2.28 uA | | (3.17 uA) |
| quiescent_disabled, DIS high | at most 40 nA | 0.445 nA | | 18.4 nA |
| vref_spread | at most 4% | 1.34 % | 1.42 % | 1.21 % |
| ready_threshold, rising | 0.9 to 1.0 V | 0.9439 V | 0.962 V | 0.941 V |
| ready_threshold_mismatch, 30 samples | 0.9 to 1.0 V | 0.920 to 0.970 V | 0.938 to 0.989 V | 0.914 to 0.970 V |
| ready_hysteresis | at least 0.02 V | 0.02736 V | 0.0271 V | 0.0228 V |
| ready_no_early_ramp: VOUT at READY on 70 ns and 1 us ramps | at least 0.9 V | 1.899 V | 1.899 V | 1.899 V |
| ready_down: lowest VOUT with READY high on a fall | at least 0.85 V | 0.828 V | 0.788 V | 0.848 V |
| ready_down_mismatch, 30 samples | at least 0.85 V | | 0.744 to 0.823 V | |
| ready_held_low: V(READY)/VOUT held at 0.3 to 0.85 V | at most 0.1 | 0.034 | 0.034 | 0.052 |
| limiter_phase_margin, 10 pF to 1 nF | at least 45 deg | 51.07 deg | 52.5 deg (e8b6feb) | 54.7 deg (e8b6feb) |
| limiter_clamp_onset: VOUT at 1 uA, REF_OK low | at least 1.1 V | 1.432 V | 1.575 V | 1.217 V |
| limiter_clamp_onset_mismatch, 30 samples | at least 1.1 V | 1.424 to 1.443 V (e8b6feb) | 1.569 to 1.586 V | 1.209 to 1.225 V |
| limiter_full_current: VOUT at 5 mA, DC | at most 1.9 V | 1.806 V | 1.865 V | 1.739 V |
| limiter_full_current_mismatch, 30 samples | at most 1.9 V | 1.745 to 1.845 V (e8b6feb) | 1.825 to 1.896 V | 1.704 to 1.773 V |

The macro starts from zero at every corner now that the board is matched
on the drawn core's extraction (see The board), and the leakage screen holds
since the detector's bias and the reference's mirror gates are held at
VOUT under DIS. The rows that remain
open are listed with their best figure, their reason and their attempts in
`signoff/pending`, which `signoff run` prints: the IPVM's winding loss, the
gates' settling in the sensitivity and core benches, the +10 dBm rows (the
port swings 1.4 to 1.6 V before the limiter's shunts take the chain's
current), the gate-boost gain, the detector's brown-out edge and the model.
Note that a start near the precise level with much spare power, as the
sensitivity bench saw from a precharge of 1.74 V, can set off a relaxation
between the boost comparator and the clamp (design notes).

## Ports

| Port | Type | Domain | Function |
|---|---|---|---|
| RFP, RFN | RF input | floating | Differential input from the off-chip L-section. The common mode is set on chip from the chain's mid node. |
| VOUT | supply output | harvested | 0.9 to 1.8 V. The storage capacitor is off the macro and may be 10 pF to 1 nF. |
| READY | output | VOUT | High once VOUT has risen through 0.9 to 1.0 V, with hysteresis, and never before the reference has settled. |
| ATEST | analog output | VOUT | Test mux output, open in the field. |
| TCLK | input | VDDT | Tester clock, 50 MHz at most. |
| TMODE | input | VDDT | Low is field operation and holds the sequencer in reset. High runs the test sequence. |
| VDDT | supply | 1.8 V +-10% | Test-logic supply, 0 V in the field. |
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
settled at each corner, the drawn core's floating wells included, and in the
boost bench, the shares where that bench settled at tt). One transient runs in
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
gives up after twelve windows. The run is written to a raw file, and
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
step. TMODE low resets it, which is field operation.

| Step | ATEST | Load sink | DIS | Use |
|---|---|---|---|---|
| 0 (TMODE low) | open | off | 0 | Field operation |
| 1 to 3 | S1, S2, VOUT | off | 0 | Stage screen with RF on |
| 4 | VREF (buffered) | off | 0 | Reference screen |
| 5 to 35 | VOUT | codes 1 to 31 | 0 | Output power screen |
| 36 | open | off | 0 | Park: remove RF and force 1.2 V on VOUT before the next edge |
| 37 (held) | open | off | 1 | Leakage screen: RF off, 1.2 V forced on VOUT |

You must remove RF and force VOUT in step 36. The next edge disables the
limiter, so with RF still on VOUT would rise past its stress limit.

## Bench CPU time

CPU time of one run of each bench at one corner, from `time` around `signoff
sim` in the runs that gave the results above. Eight to thirteen runs shared
the machine's eight cores, which stretches wall time and adds a little CPU
time. A bench with 30-sample rows runs its samples in the same command. Each
bench's `minutes` in `signoff/wharfrect.toml` is a wall-time limit and leaves
room for a machine whose every core is busy.

| Bench | CPU time per corner (tt, ss_cold, ff_hot) | minutes |
|---|---|---|
| sensitivity (twelve windows at most) | 26, 26 and 5 min | 60 |
| efficiency | 9, 6 and 9 min | 60 |
| overload (three starts) | 23, 26 and 21 min | 90 |
| startup (to READY, then 10 us on) | 22, 25 and 21 min | 90 |
| onset, with its 30 samples | 11 and 9 min at ss_cold and ff_hot | 4 a run |
| detector with its 30 samples | about 20 min at ss_cold and ff_hot in earlier runs | 3 |
| leakage (ff_hot) | 4.5 min | 15 |
| testmode | 2 min at ss_cold and ff_hot | 8 |
| limiter_loop | 49 s at tt | 3 |
| vref, quiescent | 7 to 17 s | 2 |
| core (signoff/igr_core.toml) | 35 s, 1.7 min and 27 s | 20 |
| boost (tt) | about 1 min in an earlier run | 10 |

sensitivity15, detector_events, logic, logic_gates and flow were not timed
again.

## Repository

Files are one block each in `spice/`, hand-written, with the reason for each
size beside the device. The drawn core's gdstk script is in `layout/`, and a
picture of it is `doc/igr_core.png`. Benches are in `bench/`, the sequencer
in `rtl/`, the measurement module in `wharfrect/`, the crossing corners in
`crossings/`, and the design review, the design notes and the crossing
results in `doc/`.

![igr_core layout](doc/igr_core.png)
