* port_loop: port envelope after steps of the available power

.include $ROOT/spice/board.spice
.include $ROOT/spice/wharfrect_analog.spice

.param vpre=1.5 freq=915e6 t_up=150n t_down=420n t_again=700n t_stop=980n
.param a_12={0.5*sqrt(8*50*1e-3*pwr(10, -12/10))}
.param a_10={0.5*sqrt(8*50*1e-3*pwr(10, 10/10))}
.param a_5={0.5*sqrt(8*50*1e-3*pwr(10, -5/10))}

* source: floating 50 ohm at -12 dBm, stepped to +10 dBm at t_up, to -5 dBm
* at t_down and back to +10 dBm at t_again, each step over 20 RF cycles as in
* the board's start, and the product board's
* L-section. The whole expression sits in one pair of braces, because ngspice
* drops braces that enclose part of it.
bsrcp sp cm v = {(a_12*min(1, time*freq/20) + (a_10 - a_12)*min(1, max(0, (time - t_up)*freq/20)) + (a_5 - a_10)*min(1, max(0, (time - t_down)*freq/20)) + (a_10 - a_5)*min(1, max(0, (time - t_again)*freq/20)))*sin(2*3.14159265*freq*time)}
bsrcn cm sn v = {(a_12*min(1, time*freq/20) + (a_10 - a_12)*min(1, max(0, (time - t_up)*freq/20)) + (a_5 - a_10)*min(1, max(0, (time - t_down)*freq/20)) + (a_10 - a_5)*min(1, max(0, (time - t_again)*freq/20)))*sin(2*3.14159265*freq*time)}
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
* storage at the top of its range, 1 nF, so that VOUT stays near its start
* and the envelope shows the port loop alone. On 10 pF the limiter took VOUT
* from 1.95 to 1.36 V during the +10 dBm step, which moved the port by 5%.
cstore vout 0 1n
iload vout 0 2u
cready ready 0 20f

* precharge: chain nodes in proportion to VOUT, gates on their sources. VOUT
* starts at 1.5 V, under the limiter's level at every corner, because at ff_hot
* 1.7 V set the limiter and the replica driver of the port shunt going.
.ic v(vout)={vpre} v(xdut.xcore.n1)={0.1*vpre} v(xdut.s1)={0.3*vpre} v(xdut.mid)={0.5*vpre}
+ v(xdut.s2)={0.7*vpre} v(xdut.xcore.n5)={0.9*vpre} v(xdut.xcore.g1)={0.1*vpre} v(xdut.xcore.g2)={0.3*vpre}
+ v(xdut.xcore.g3)={0.5*vpre} v(xdut.xcore.g4)={0.7*vpre} v(xdut.xcore.g5)={0.9*vpre} v(xdut.xcore.g6)={0.9*vpre}
+ v(xdut.gp)={0.5*vpre} v(xdut.gn)={0.5*vpre} v(xdut.ct)={0.5*vpre} v(rfp)={0.5*vpre} v(rfn)={0.5*vpre}


* KLU solves the macro about a third faster than the default sparse solver
.options klu
.control
set num_threads=1
save v(rfp) v(rfn) v(vout) v(xdut.mid) v(xdut.port_gate) @m.xdut.xport.xmport.msky130_fd_pr__nfet_01v8[id]
tran 40p 980n 0 40p
meas tran vout_up find v(vout) at=150n
meas tran vout_down find v(vout) at=420n
meas tran vout_again find v(vout) at=700n
print vout_up vout_down vout_again
write port_loop.raw
.endc
.end
