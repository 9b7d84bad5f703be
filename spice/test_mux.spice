* test_mux

* Selects arrive from level_shift at VDDT level and drive the NMOS gates directly. Each PMOS gate
* comes from an inverter on VOUT, so a dead VDDT leaves every channel off.
.subckt test_mux ATEST S1 S2 VOUT VREFB SEL_S1 SEL_S2 SEL_VOUT SEL_VREF VSS

* gate drivers on VOUT: minimum NMOS; PMOS at L 0.25, whose Vt of 0.9 V at ss_cold keeps it off
* when a select sits 0.18 V under VOUT
xdp_s1 sel_s1_b SEL_S1 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn_s1 sel_s1_b SEL_S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp_s2 sel_s2_b SEL_S2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn_s2 sel_s2_b SEL_S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp_vout sel_vout_b SEL_VOUT VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn_vout sel_vout_b SEL_VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp_vref sel_vref_b SEL_VREF VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn_vref sel_vref_b SEL_VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Every switch is at L 0.25. The lvt NMOS leaks 14 pA/um there at ff_hot and keeps its Ron low at
* ss_cold. The PMOS leaks 2 pA/um at ff_hot, against 6.5 nA/um at L 0.15 (gm/ID tables and a dc
* sweep at VDS 1.2 V). All four channels together leak about 60 pA at ff_hot.

* stage filters
* S1 and S2 carry their stage's RF swing, which at +10 dBm put up to 2.4 V
* across the off switches with ATEST at VSS. 200 kohm of res_high_po (1 kohm/um
* at W 0.35) and 0.5 pF leave their DC, a 100 ns time constant against the
* 1.1 ns RF period, and the tester's 10 pF on ATEST settles through them in
* about 15 us. Each resistor sits over an n-well on its filtered node, so its
* body does not see the stage's peak against VSS either.
xrs1 S1 s1_dc s1_dc sky130_fd_pr__res_high_po w=0.35 l=202
xcs1 s1_dc VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
xrs2 S2 s2_dc s2_dc sky130_fd_pr__res_high_po w=0.35 l=202
xcs2 s2_dc VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1

* S1, near VOUT/3: the NMOS carries it, 2.1 kohm at ss_cold; minimum PMOS for S1 above 0.9 V
xsn_s1 ATEST SEL_S1 s1_dc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_s1 ATEST sel_s1_b s1_dc VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* S2, 0.6 to 1.2 V: W 2 on both sides, 5.9 kohm at 0.8 V and 17 kohm at 1.2 V, ss_cold
xsn_s2 ATEST SEL_S2 s2_dc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp_s2 ATEST sel_s2_b s2_dc VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VOUT: the PMOS carries it, 8.9 kohm at 1.2 V and 53 kohm at 0.9 V, ss_cold; the NMOS helps
* only near 0.9 V
xsn_vout ATEST SEL_VOUT VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_vout ATEST sel_vout_b VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREFB at 0.45 V: the NMOS has over 1 V of overdrive, 2.3 kohm at ss_cold, so that the buffer
* sees a small Ron in front of the tester's 10 pF; minimum PMOS
xsn_vref ATEST SEL_VREF VREFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_vref ATEST sel_vref_b VREFB VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends test_mux
