* port_knee: port shunt against the port swing on a slow ramp of the RF

.include $ROOT/spice/board.spice
.include $ROOT/spice/wharfrect_analog.spice

.param vpre=1.5 freq=915e6 t_ramp=300n t_stop=1500n
.param a_12={0.5*sqrt(8*50*1e-3*pwr(10, -12/10))}
.param a_4={0.5*sqrt(8*50*1e-3*pwr(10, 4/10))}

* source: floating 50 ohm at -12 dBm, ramped in amplitude to +4 dBm from
* t_ramp to t_stop (1100 cycles, slow beside the detector's 20), and the
* product board's L-section
bsrcp sp cm v = {(a_12*min(1, time*freq/20) + (a_4 - a_12)*max(0, (time - t_ramp)/(t_stop - t_ramp)))*sin(2*3.14159265*freq*time)}
bsrcn cm sn v = {(a_12*min(1, time*freq/20) + (a_4 - a_12)*max(0, (time - t_ramp)/(t_stop - t_ramp)))*sin(2*3.14159265*freq*time)}
rsrcp sp ap 25
rsrcn sn an 25
rcm cm 0 1e9
ccm cm 0 0.1p
lserp ap bp {board_lser/2}
rserp bp rfp {2*3.14159265*freq*board_lser/2/40}
lsern an bn {board_lser/2}
rsern bn rfn {2*3.14159265*freq*board_lser/2/40}
cshunt rfp rfn {board_cshunt}

* field: test supply and sequencer lines dead
vvddt vddt 0 0
rdead0 sel_s1 0 10meg
rdead1 sel_s2 0 10meg
rdead2 sel_vout 0 10meg
rdead3 sel_vref 0 10meg
rdead4 code0 0 10meg
rdead5 code1 0 10meg
rdead6 code2 0 10meg
rdead7 code3 0 10meg
rdead8 code4 0 10meg
rdead9 dis 0 10meg

xdut rfp rfn vout ready atest vddt sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis 0 wharfrect_analog
* storage of 1 nF, so that VOUT stays near its start through the ramp
cstore vout 0 1n
iload vout 0 2u
cready ready 0 20f

* precharge: chain nodes in proportion to VOUT, gates on their sources
.ic v(vout)={vpre} v(xdut.xcore.n1)={0.1*vpre} v(xdut.s1)={0.3*vpre} v(xdut.mid)={0.5*vpre}
+ v(xdut.s2)={0.7*vpre} v(xdut.xcore.n5)={0.9*vpre} v(xdut.xcore.g1)={0.1*vpre} v(xdut.xcore.g2)={0.3*vpre}
+ v(xdut.xcore.g3)={0.5*vpre} v(xdut.xcore.g4)={0.7*vpre} v(xdut.xcore.g5)={0.9*vpre} v(xdut.xcore.g6)={0.9*vpre}
+ v(xdut.gp)={0.5*vpre} v(xdut.gn)={0.5*vpre} v(xdut.ct)={0.5*vpre} v(rfp)={0.5*vpre} v(rfn)={0.5*vpre}


* KLU solves the macro about a third faster than the default sparse solver
.options klu
.control
set num_threads=1
save v(rfp) v(rfn) v(vout) v(xdut.mid) v(xdut.port_gate) v(xdut.xdet.p1) v(xdut.xdet.p2) v(xdut.xdet.p3) v(xdut.xdet.p4) @m.xdut.xport.xmport.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdet.xd1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdet.xd2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdet.xd3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdet.xd4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdet.xd5.msky130_fd_pr__nfet_01v8[id] @r.xdut.xdet.xrb.rbody[i] @r.xdut.xlimit.xrpg.rbody[i]

* VOUT near the level at -12 dBm, under the limiter's
tran 40p 1500n 0 40p
meas tran vout_start find v(vout) at=300n
print vout_start
write port_knee.raw

* VOUT early in a start-up; reset drops the device vectors from the save list
alterparam vpre=0.3
reset
save v(rfp) v(rfn) v(vout) v(xdut.mid) v(xdut.port_gate) v(xdut.xdet.p1) v(xdut.xdet.p2) v(xdut.xdet.p3) v(xdut.xdet.p4) @m.xdut.xport.xmport.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdet.xd1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdet.xd2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdet.xd3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdet.xd4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdet.xd5.msky130_fd_pr__nfet_01v8[id] @r.xdut.xdet.xrb.rbody[i] @r.xdut.xlimit.xrpg.rbody[i]
tran 40p 1500n 0 40p
meas tran vout_start_low find v(vout) at=300n
print vout_start_low
write port_knee_low.raw
.endc
.end
