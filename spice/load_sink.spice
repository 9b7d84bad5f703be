* load_sink

* One unit: a code switch over a 2 uA source. Each binary weight is built from separate units.
.subckt load_sink_unit VOUT VBN CODE VSS

* switch: with its gate at VDDT it also cascodes the source, so the unit moves under 1.5% from
* VOUT 0.7 to 1.8 V; L 0.5 for 2 pA/um off at ff_hot
xswitch VOUT CODE mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* source: gm/ID 10 at 2 uA, L 4 for matching; a copy of the bias diode in vref_buffer
xsource mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends load_sink_unit

* The sink is off whenever VDDT is dead, because VBN and every code line then sit at VSS.
.subckt load_sink VOUT VBN CODE0 CODE1 CODE2 CODE3 CODE4 VSS

* code 0: 1 unit
xu0_0 VOUT VBN CODE0 VSS load_sink_unit

* code 1: 2 units
xu1_0 VOUT VBN CODE1 VSS load_sink_unit
xu1_1 VOUT VBN CODE1 VSS load_sink_unit

* code 2: 4 units
xu2_0 VOUT VBN CODE2 VSS load_sink_unit
xu2_1 VOUT VBN CODE2 VSS load_sink_unit
xu2_2 VOUT VBN CODE2 VSS load_sink_unit
xu2_3 VOUT VBN CODE2 VSS load_sink_unit

* code 3: 8 units
xu3_0 VOUT VBN CODE3 VSS load_sink_unit
xu3_1 VOUT VBN CODE3 VSS load_sink_unit
xu3_2 VOUT VBN CODE3 VSS load_sink_unit
xu3_3 VOUT VBN CODE3 VSS load_sink_unit
xu3_4 VOUT VBN CODE3 VSS load_sink_unit
xu3_5 VOUT VBN CODE3 VSS load_sink_unit
xu3_6 VOUT VBN CODE3 VSS load_sink_unit
xu3_7 VOUT VBN CODE3 VSS load_sink_unit

* code 4: 16 units
xu4_0 VOUT VBN CODE4 VSS load_sink_unit
xu4_1 VOUT VBN CODE4 VSS load_sink_unit
xu4_2 VOUT VBN CODE4 VSS load_sink_unit
xu4_3 VOUT VBN CODE4 VSS load_sink_unit
xu4_4 VOUT VBN CODE4 VSS load_sink_unit
xu4_5 VOUT VBN CODE4 VSS load_sink_unit
xu4_6 VOUT VBN CODE4 VSS load_sink_unit
xu4_7 VOUT VBN CODE4 VSS load_sink_unit
xu4_8 VOUT VBN CODE4 VSS load_sink_unit
xu4_9 VOUT VBN CODE4 VSS load_sink_unit
xu4_10 VOUT VBN CODE4 VSS load_sink_unit
xu4_11 VOUT VBN CODE4 VSS load_sink_unit
xu4_12 VOUT VBN CODE4 VSS load_sink_unit
xu4_13 VOUT VBN CODE4 VSS load_sink_unit
xu4_14 VOUT VBN CODE4 VSS load_sink_unit
xu4_15 VOUT VBN CODE4 VSS load_sink_unit

.ends load_sink
