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
                                              +-- igr_core: 3-stage differential Dickson
                                                  (5 nfet_01v8_lvt in own deep n-wells,
                                                   top pfet_01v8), C_A/C_B 0.7 pF,
                                                   C_C 25 fF, pseudo-resistor gate bias
                                                    | S1 S2             | VOUT --> storage C (off macro)
   vref --> ready_det --> READY                     |                   |   + 60 pF decap
     +----> limiter (shunt on VOUT) <---------------+-------------------+
   VDDT, TMODE, TCLK --> sequencer --> level_shift --> test_mux --> ATEST
                                      vref_buffer (VDDT) --+  +--> load_sink (on VOUT)
                                                  +--> DIS (vref, ready_det, limiter)
```

The top cell `wharfrect` holds `wharfrect_analog` and the `sequencer`, which is
synthesised to sky130_fd_sc_hd cells.

## Results

Every figure below comes from the schematic of the whole macro in ngspice
(`signoff sim signoff/wharfrect.toml BENCH --corner CORNER`). No layout has
been drawn yet, so no figure is extracted, and the model is not built yet.

RESULTS_TABLE

Rows that are not met yet are listed with their best figure in
`signoff/pending`, which `signoff run` prints.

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
566 fF is the board's capacitor. The diode-connected comparison chain has its
own match: its port showed 13 kohm and 29 fF at a 1.0 V drive, which gives
140 nH and 0.186 pF.

## Field benches

ngspice has no harmonic balance, so every field figure comes from a transient
with VOUT precharged. A bench runs windows of 400 RF cycles. After each
window it takes the next precharge from a bracketed secant on the measured
VOUT and its slope, and it carries the chain's node levels and the limiter's
shunt gate into the next window. It stops once VOUT drifts by less than 0.1%
per 200 cycles and fails after eight windows. The last window is written to a
raw file, and `bench/field_post.py` computes the figures from it with
`wharfrect.measure`. spicelib reads the raw files.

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

CPU_TABLE

## Layout

Files are one block each in `spice/`, hand-written, with the reason for each
size beside the device. Benches are in `bench/`, the sequencer in `rtl/`, the
measurement module in `wharfrect/`, and the design review and design notes in
`doc/`.
