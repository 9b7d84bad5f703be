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
   VDDT, TMODE, TCLK --> sequencer --> level_shift --> test_mux --> ATEST
                                      vref_buffer (VDDT) --+  +--> load_sink (on VOUT)
                                                  +--> DIS (vref, ready_det, limiter)
```

The top cell `wharfrect` holds `wharfrect_analog` and the `sequencer`, which is
synthesised to sky130_fd_sc_hd cells.

## Results

Every figure below comes from the schematic of the whole macro in ngspice
(`signoff sim signoff/wharfrect.toml BENCH --corner CORNER`), from the runs
before igr_core was drawn, and the model is not built yet. The drawn core now
stands behind igr_core in every bench. On its own configuration
(`signoff sim signoff/igr_core.toml core`), the extracted chain with its IPVM
model converts 15.2% at tt, 13.0% at ss_cold and 16.4% at ff_hot at -5 dBm
into 20 kohm, against a limit of 12%.

The figures are from `signoff sim` runs of each bench on the schematic, one
bench at one corner, after the last change to the chain (the gate-bias pairs
of pfet_01v8_lvt, L 0.4 um). The benches that do not hold the chain (vref,
detector, quiescent, limiter_loop, testmode, logic and flow) were not run
again, and their figures are from the runs before that change, except the
reference, detector, quiescent and start-up rows, which are from runs after
the change to the reference's start-up and timer. `signoff run` in CI judges every row
again. Mismatch rows use 30 fixed-seed samples.

After the limiter's clamp, boost comparator and port shunt were added, the
limiter_loop, onset, quiescent and leakage benches, the startup bench at tt,
sensitivity at ff_hot and efficiency at tt were run again. The overload
figures at tt come from a plain ngspice run of the deck that `signoff sim`
writes, with the final limiter, and the limiter's mismatch figures from 30
plain runs of the onset deck with the kit's mismatch switched on (seeds 1 to
30).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt: VOUT at -12 dBm into 2 uA (whole macro) | at least 1.0 V | 1.778 V | | | met |
| sensitivity: VOUT at -12 dBm into 2 uA | at least 1.0 V | 1.778 V | 1.823 V | 1.676 V | met on the schematic, held by the limiter |
| sensitivity_ready: V(READY)/VOUT | at least 0.9 | 0.9998 | 0.9999 | 0.9998 | met |
| sensitivity_m15 (stretch): VOUT at -15 dBm | at least 1.0 V | 1.684 V | not settled in eight windows, near 1.25 V | 1.707 V | stretch, not measured at ss_cold |
| efficiency at -5 dBm into 20 kohm | at least 12% | 18.5% | 18.4% | 19.5% | met on the schematic |
| efficiency_stretch | at least 20% | 18.5% | 18.4% | 19.5% | stretch, missed |
| overload_vout at +10 dBm, worst of three starts | at most 1.9 V | 1.923 V | not run | not run | open |
| overload_stress at +10 dBm, worst of three starts | at most 1.95 V | 2.78 V | not run | not run | open |
| overload_gate_cathode at +10 dBm | at most 1.95 V | 2.03 V | not run | not run | open |
| boost_gain against the diode-connected chain | at least 1.5 | 0.533 | | | open |
| chain_leakage, step 37 | at most 100 nA | | | 54.5 nA | met |
| quiescent at VOUT of 1.2 V | at most 3 uA | 0.70 uA | | 0.91 uA | met |
| quiescent_disabled at VOUT of 1.2 V, DIS high | at most 40 nA | 0.23 nA | | 6.7 nA | met |
| vref_spread over VOUT 0.85 to 1.9 V and 0 to 70 C | at most 4% | 1.39% | 1.46% | 0.95% | met |
| ready_threshold, rising | 0.9 to 1.0 V | 0.969 V | 0.987 V | 0.948 V | met |
| ready_threshold_mismatch | 0.9 to 1.0 V | 0.943 to 0.994 V | 0.800 to 1.015 V | not run | open |
| ready_hysteresis | at least 0.02 V | 0.061 V | 0.063 V | 0.058 V | met |
| ready_down: lowest VOUT with READY high, falls at 1 V/us and 1 V/ms | at least 0.85 V | 0.30 V | 0.30 V | 0.30 V | open |
| ready_held_low: V(READY)/VOUT, dead start into 0.3 to 0.85 V | at most 0.1 | 1.04 (at 0.6 V) | 1.03 (at 0.7 V) | 0.058 | open |
| limiter_phase_margin | at least 45 deg | 41.4 deg | 48.1 deg | 39.3 deg | open |
| startup, -12 dBm from zero to READY | at most 20 us | 10.2 us | 14.7 us | 8.1 us | met |
| ready_no_early_startup: lowest VOUT with READY high | at least 0.9 V | 1.41 V | 1.27 V | 1.31 V | met |
| chain_leakage, step 37 | at most 100 nA | | | 57.3 nA | met |
| quiescent at VOUT of 1.2 V | at most 3 uA | 0.71 uA | | 0.96 uA | met |
| quiescent_disabled at VOUT of 1.2 V | at most 40 nA | 0.41 nA | | 12.8 nA | met |
| ready_threshold, rising | 0.9 to 1.0 V | 0.970 V | 0.993 V | 0.948 V | met |
| ready_threshold_mismatch | 0.9 to 1.0 V | 0.893 to 1.030 V | | 0.876 to 1.006 V | open |
| ready_hysteresis | at least 0.02 V | 0.060 V | 0.062 V | 0.058 V | met |
| limiter_phase_margin, precise loop and clamp | at least 45 deg | 52.5 deg | 52.4 deg | 45.6 deg | met |
| limiter_clamp_onset: VOUT at 1 uA, REF_OK low | at least 1.1 V | 1.455 V | 1.596 V | 1.222 V | met |
| limiter_full_current: VOUT at 5 mA, DC | at most 1.9 V | 1.790 V | 1.849 V | 1.728 V | met |
| limiter_clamp_onset_mismatch, 30 samples | at least 1.1 V | | | 1.161 to 1.278 V | met at ff_hot |
| limiter_full_current_mismatch, 30 samples | at most 1.9 V | | 1.771 to 1.952 V | 1.660 to 1.824 V | open at ss_cold |
| startup, -12 dBm from zero to READY | at most 20 us | 15.7 us | READY not up by 20 us | 6.2 us | open at ss_cold |
| startup_vout_peak, run on 10 us past READY | at most 1.9 V | 1.781 V | not run | not run | met at tt |
| startup_stress | at most 1.95 V | 2.33 V | not run | not run | open |
| ready_no_early_startup: lowest VOUT with READY high | at least 0.9 V | 1.516 V | not measured | 2.05 V | open at ss_cold |
| field_loss_ipvm: IPVM winding loss at -12 dBm | at most 12% | 35.1% | 45.1% | 32.8% | open |
| field_loss_bias: gate and common-mode bias loss at -12 dBm | at most 2% | 0.10% | 0.04% | 1.37% | met |
| model_m12, model_m5 | at most 10% | | | | model not built |
| logic checks, failures, unknown outputs after reset | at least 1, 0, 0 | 55451, 0, 0 | | | met |
| flow: route violations, setup and hold slack | 0, at least 0, at least 0 | 0, 13.10 ns, 0.10 ns | | | met |

The figures at -12 dBm sit at the limiter's level because the chain has power
to spare there. A 25 us run of the macro at -12 dBm into 2 uA at tt (the
schematic in plain ngspice, outside the benches) held VOUT between 1.771 and
1.796 V, with every gate within 8 mV of its source after 8 us. Until the
reference has settled the limiter is held off. In a start-up at -12 dBm READY
now rises 8.1 to 14.7 us after the start, with VOUT at 1.27 to 1.41 V, and
VOUT reaches 6.3 to 7.0 V when a dead macro enters +10 dBm. A clamp that needs no reference is not built yet, and
until it is the macro must not be exposed to more than -12 dBm from a dead
start. At -12 dBm the port shows R_p of 3.74 kohm and C_p of 415 fF at tt (the
reference has settled, the limiter's clamp holds VOUT near 1.5 V at tt (READY
rose at 1.516 V after 15.7 us), and the precise loop then takes VOUT to its
level. The limiter section below gives the levels and the open overload rows.
At -12 dBm the port shows R_p of 3.74 kohm and C_p of 415 fF at tt (the
board's capacitor included), the match loses 0.032 dB, the inductor takes
18.2% of the available power and the IPVM's windings take 35.1% of the port
power. The gate and common-mode bias pairs take 0.10%.

The gate-boost gain is 0.533 at tt. The bare gate-boosted chain settles at
2.94 V and the diode-connected chain at 5.53 V, each on the conjugate match of
its own port. The diode-connected chain's port is 72 kohm against 5.2 kohm, so
it swings further at the same delivered power, and it keeps that lead even
though its steep match loses 60% of the available power in the inductor.

Rows that are not met yet are listed with their best figure in
`signoff/pending`, which `signoff run` prints.

## Limiter

The limiter holds VOUT with two shunts of nfet_01v8 (W 200 um, L 0.15 um)
on VOUT. A reference-free clamp acts from the first charge, before NBIAS and
VREF exist, and the precise loop on VREF takes over once REF_OK is high. DIS
opens both paths. The levels below are from the onset bench, which ramps VOUT
slowly with REF_OK forced and reads the limiter's own current.

| Path | Active while | Set by | VOUT at 1 uA (tt, ss_cold, ff_hot) | VOUT at 5 mA (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| Clamp | REF_OK and DIS low | a pfet_01v8 and an nfet_01v8 diode, mirrored into 1 Mohm | 1.455, 1.596, 1.222 V | 1.580, 1.685, 1.438 V |
| Precise loop | REF_OK high, DIS low | VREF against a divider of VOUT | 1.742, 1.802, 1.657 V | 1.790, 1.849, 1.728 V |

Each shunt gate has 1.6 pF from VOUT, which carries fast edges straight to the
gate and sets the loop's phase margin (52.5, 52.4 and 45.6 degrees at tt,
ss_cold and ff_hot, from onset to 5 mA with 10 pF to 1 nF and the 60 pF
decoupling). The precise loop's amplifier has a 12 nA tail, so it moves its
gate at about 10 mV/us. For a fast overload, a comparator on a second tap
fires once VOUT passes the precise level by about 60 mV and drives about
10 uA into the clamp's gate, whose 1 Mohm lets the charge go again. The
comparator draws 0.26 uA at tt and is held off until REF_OK.

A port shunt (nfet_01v8, W 40 um) across RFP and RFN has its own gate driver
in the limiter: replicas of both shunts at 1/200 of their current are
mirrored into 3 Mohm, so PORT_GATE swings to VOUT once the shunts carry some
50 uA. The port's common mode sits near
VOUT/2, so a gate on VOUT gives the shunt about 0.9 V of VGS.

The overload bench steps the source to +10 dBm over 1 us from three states.

| Start | Highest VOUT | Worst stress | Gate-cathode peak | Port, differential |
|---|---|---|---|---|
| From 1.7 V, just under the precise level, 2 uA | 1.923 V | 2.78 V | 1.90 V | 1.31 V |
| From every node at zero, 2 uA | 1.506 V | 2.49 V | 1.93 V | 1.34 V |
| From -5 dBm into 20 kohm (VOUT 1.08 V, REF_OK high) | 1.657 V | 2.65 V | 2.03 V | 1.42 V |

These are at tt, from the schematic. Every worst stress is the junction of the
chain node below the top pfet (xcore.xds5).

The stress rows stay open: the chain node below the top pfet peaks about
0.55 V above VOUT whenever the top pfet conducts, which is 2.33 V already at
-12 dBm (startup bench, tt). The design notes record each attempt.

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

The match was chosen from the port's fundamental at the -12 dBm operating
point. With VOUT held at 1.2 V and a 0.6 V differential drive, the chain and
the IPVM showed R_p of 3.53 kohm and a net C_p of -155 fF (the IPVM's primary
is inductive). An L-section from 50 ohm to 3.53 kohm has a Q of 8.34, so the
series inductor is 72.5 nH and the total shunt capacitance is 411 fF, of which
566 fF is the board's capacitor.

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
| Series inductor of the L-section | 72.5 nH, split over both legs, Q 40 at 915 MHz |
| Shunt capacitor across RFP and RFN | 0.566 pF |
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
of VOUT, taken where the same bench settled at tt. One transient runs in
windows of 400 RF cycles. At the end of each window the bench judges the
drift of VOUT and of every gate's mean level over the last 200 cycles, the
gates' as a share of VOUT. While VOUT drifts by more than 0.3% (0.1% in the
-15 dBm bench, where VOUT crawls), it charges VOUT for 20 cycles toward an
estimate of its final level (an exponential through the window's tail, or a
secant across windows). The charge is sized for 66 pF, the storage and the
55 to 57 pF that `tools/vout_cap.py` (`make vout-cap`) finds on the macro's
VOUT from 0.9 to 1.8 V. Every other node settles by itself, so the limiter
and the gate bias keep their real dynamics. The bench stops once VOUT and
every gate drift by less than 0.1% per 200 cycles and gives up after eight
windows. The run is written to a raw file, and `bench/field_post.py` computes
the figures from its last 200 cycles with `wharfrect.measure`, which refuses
a record whose VOUT or gate drift is over the limit. The gates settle through
their bias pairs with a time constant near 1800 cycles, so a bench whose
precharge is far from its level runs out of windows.

ngspice signs a MOS channel current by the device's own source and drain,
which swap when a device conducts backwards, and leaves the junctions out.
So no loss or reverse current is taken from the devices themselves. The
sensitivity and efficiency benches hold a copy of each bias pair and of each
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

CPU time of one run of each bench at one corner, from `time` around
`signoff sim` on this machine. The benches that hold the chain were timed in
the runs that gave the results above, with up to seven runs sharing the
machine; the others are from the runs before the last change to the chain.
Each bench's `minutes` in `signoff/wharfrect.toml` leaves room for a machine
whose every core is busy.

| Bench | CPU time per corner | minutes |
|---|---|---|
| sensitivity | 3.5 to 6.1 min | 20 |
| sensitivity15 | 1.3 to 10 min | 20 |
| efficiency | 6.5 to 8.1 min | 25 |
| boost (tt) | 28 s | 10 |
| overload (two 3 us runs) | 12.5 to 14.1 min | 35 |
| startup (to READY or 20 us) | 13 to 16 min | 45 |
| leakage (ff_hot) | 6.5 min | 15 |
| testmode | 2.5 min | 8 |
| detector | 26 to 38 s | 6 |
| vref, quiescent, limiter_loop | 5 to 20 s | 2 |
| overload (runs of 3, 3 and 4.5 us) | about 25 min at tt | 60 |
| startup (to READY or 20 us, then 10 us more) | about 18 min at tt | 60 |
| leakage (ff_hot) | 6.5 min | 15 |
| testmode | 2.5 min | 8 |
| detector | 22 s, and 30 samples at tt in 7.5 min | 3 |
| vref, quiescent | 5 to 20 s | 2 |
| limiter_loop (60 cases), onset | 20 to 40 s | 3, 2 |
| logic, logic_gates | under 1 s | 2 |
| flow | about 4 min | 15 |

## Repository

Files are one block each in `spice/`, hand-written, with the reason for each
size beside the device. The drawn core's gdstk script is in `layout/`, and a
picture of it is `doc/igr_core.png`. Benches are in `bench/`, the sequencer
in `rtl/`, the measurement module in `wharfrect/`, the crossing corners in
`crossings/`, and the design review, the design notes and the crossing
results in `doc/`.

![igr_core layout](doc/igr_core.png)
