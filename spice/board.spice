* board
* Bench board: a floating 50 ohm source with its available power set by the
* parameter dbm, ramped up over 20 RF cycles, and the off-chip L-section.
* product board: the conjugate match of the macro's port, drawn core
* extracted, at -12 dBm into 2 uA at ss_cold, where the margin is least
* (tools/find_match.py macro --corner ss_cold)
.param board_lser=76.05n board_cshunt=0.4656p

.subckt board RFP RFN dbm=-12 lser={board_lser} cshunt={board_cshunt} ramp_cycles=20 freq=915e6 q_ind=40

* source: open-circuit amplitude sqrt(8 R P) split in two halves about a
* floating centre
.param v_open = {sqrt(8*50*1e-3*pwr(10, dbm/10))}
bsrcp sp cm v = {0.5*v_open*min(1, time*freq/ramp_cycles)*sin(2*3.14159265*freq*time)}
bsrcn cm sn v = {0.5*v_open*min(1, time*freq/ramp_cycles)*sin(2*3.14159265*freq*time)}
rsrcp sp ap 25
rsrcn sn an 25
rcm cm 0 1e9
ccm cm 0 0.1p

* series inductor, split over both legs, Q 40 at 915 MHz
lserp ap bp {lser/2}
rserp bp RFP {2*3.14159265*freq*lser/2/q_ind}
lsern an bn {lser/2}
rsern bn RFN {2*3.14159265*freq*lser/2/q_ind}

* shunt capacitor across the port
cshunt RFP RFN {cshunt}
.ends board
