* level_shift

* Each line carries its VDDT-level signal straight into the VOUT domain, and
* holds it at VSS when VDDT is dead. The high level is therefore VDDT, which
* may lie up to 0.18 V below or 1.08 V above VOUT, so every consumer takes
* it on a gate alone. The pull-downs draw from the sequencer, never from VOUT.
.subckt level_shift SEL_S1 SEL_S2 SEL_VOUT SEL_VREF CODE0 CODE1 CODE2 CODE3 CODE4 DIS VOUT VSS

* pull-downs gated by VOUT: L 15 holds the draw from each high output under
* 4 uA at VOUT 1.8 V and still sinks 0.4 uA at VOUT 0.9 V (dc sweep, the
* gm/ID tables stop at L 4; L 20 fails the ss model's parameter check)
xpd0 SEL_S1 VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd1 SEL_S2 VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2 SEL_VOUT VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3 SEL_VREF VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd4 CODE0 VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd5 CODE1 VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd6 CODE2 VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd7 CODE3 VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd8 CODE4 VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd9 DIS VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends level_shift
