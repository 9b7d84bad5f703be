* vref_buffer

* The follower copies VREF to VREFB for the mux. The converter forces VREFB across res_high_po and
* mirrors a fifth of that current into the sink's bias diode (VBN). Everything runs from VDDT, so a
* dead VDDT leaves VBN at VSS and VREF on nothing but the input filter.
.subckt vref_buffer VREF VREFB VBN VDDT VSS

* bias: about 5 uA at tt (3 uA at ss_cold, 7.6 uA at ff_hot) from VDDT less one PMOS Vsg
xbias_p vbp vbp VDDT VDDT sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_r vbp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=130

* input filter: the pair's gate charge kicks back when the mux dumps ATEST onto VREFB, so 100 kohm
* and 1 pF hold the kick on VREF to about 1 mV, against tens of mV without them
xf_rin VREF f_in VSS sky130_fd_pr__res_high_po w=0.35 l=100
xf_cin f_in VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* follower tail: four bias units, 20 uA at tt, so the tester's 10 pF slews at 2 V/us
xf_tail f_tail vbp VDDT VDDT sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* follower pair: 0.5 uA/um; L 0.25, between the tables' L 0.15 and 0.35, keeps Vsg at 0.95 V at
* ss_cold, so the tail keeps 0.22 V at VDDT 1.62 V
xf_pa f_da f_in f_tail f_tail sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xf_pb f_db VREFB f_tail f_tail sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* follower cascodes with their gates on VSS: their own Vsg leaves the pair 0.36 V of VSD in every
* corner, and they cut the follower's error from 35 mV to 1 mV
xf_ca f_mirror VSS f_da f_tail sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xf_cb VREFB VSS f_db f_tail sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* follower mirror: gm/ID 14 at 10 uA; L 4, so that VREFB at 0.45 V against the diode's 0.66 V
* costs under 1 mV
xf_na f_mirror f_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xf_nb VREFB f_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* follower load: 77 degrees of margin with the mux open; with the tester's 10 pF behind the mux's
* Ron the loop crosses at 1.3 to 2.6 MHz with 97 degrees
xf_load VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* converter first stage: one bias unit; pair at gm/ID 17 and L 0.5 for gain
xc_tail c_tail vbp VDDT VDDT sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc_pa c_mirror set c_tail c_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc_pb c_first VREFB c_tail c_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc_na c_mirror c_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc_nb c_first c_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* converter second stage: the same current density as the mirror (10 uA in W 40), so both first
* stage drains sit alike and the offset stays under 0.1 mV; it lifts the follower's gate to 1 V,
* which a single stage with a PMOS pair cannot reach
xc_n2 c_gate c_first VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc_p2 c_gate vbp VDDT VDDT sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* converter compensation: 0.8 pF gives 66 to 71 degrees of margin
xc_cc c_gate c_first sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* converter follower: lvt at gm/ID 20 and 10 uA; its VDS of 0.14 V at ss_cold is enough in weak
* inversion
xc_follow c_drain c_gate set VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* converter resistor: 46.4 kohm, 9.7 uA at tt, which centres the unit on the resistor's corners
* (about -13% at ss_cold and +13% at ff_hot)
xc_r set VSS VSS sky130_fd_pr__res_high_po w=1 l=141.4

* reference mirror: five units of 2 uA and one copy; W 40 puts Vsg at 1.0 V at ss_cold, which leaves
* the follower its VDS; L 1, with which this mirror and the sink's add 1.2% at tt and 2.7% at ff_hot
xc_m1 c_drain c_drain VDDT VDDT sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc_m2 c_drain c_drain VDDT VDDT sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc_m3 c_drain c_drain VDDT VDDT sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc_m4 c_drain c_drain VDDT VDDT sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc_m5 c_drain c_drain VDDT VDDT sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc_copy VBN c_drain VDDT VDDT sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sink bias diode: the sink's own unit, W 2 L 4
xc_diode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vref_buffer
