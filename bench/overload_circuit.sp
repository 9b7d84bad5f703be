* overload circuit: +10 dBm envelope step on the product board

.param vpre=1.7 dbm_low=-300 t_step=0 rl=1e12 il=2u
.param freq=915e6
.param a_low={0.5*sqrt(8*50*1e-3*pwr(10, dbm_low/10))}
.param a_high={0.5*sqrt(8*50*1e-3*pwr(10, 10/10))}

* source: floating 50 ohm at dbm_low, stepped to +10 dBm over 915 cycles (1 us)
* from t_step, and the product board's L-section. The whole expression sits in one pair
* of braces: ngspice drops braces that enclose part of it, and the sine then
* multiplied the step alone, leaving -5 dBm as a DC offset.
bsrcp sp cm v = {(a_low*min(1, time*freq/20) + (a_high - a_low)*min(1, max(0, (time - t_step)*freq/915)))*sin(2*3.14159265*freq*time)}
bsrcn cm sn v = {(a_low*min(1, time*freq/20) + (a_high - a_low)*min(1, max(0, (time - t_step)*freq/915)))*sin(2*3.14159265*freq*time)}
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
cstore vout 0 10p
iload vout 0 {il}
rload vout 0 {rl}
cready ready 0 20f

* precharge: chain nodes in proportion to VOUT, gates on their sources. The
* precise shunt's gate starts near its idle level, where the sensitivity
* bench starts it, and the clamp starts handed over (disarmed), as in a tag
* whose precise loop has once carried the current.
.ic v(vout)={vpre} v(xdut.xcore.n1)={0.1*vpre} v(xdut.s1)={0.3*vpre} v(xdut.mid)={0.5*vpre}
+ v(xdut.s2)={0.7*vpre} v(xdut.xcore.n5)={0.9*vpre} v(xdut.xcore.g1)={0.1*vpre} v(xdut.xcore.g2)={0.3*vpre}
+ v(xdut.xcore.g3)={0.5*vpre} v(xdut.xcore.g4)={0.7*vpre} v(xdut.xcore.g5)={0.9*vpre} v(xdut.xcore.g6)={0.9*vpre}
+ v(xdut.gp)={0.5*vpre} v(xdut.gn)={0.5*vpre} v(xdut.ct)={0.5*vpre} v(rfp)={0.5*vpre} v(rfn)={0.5*vpre}
+ v(xdut.xlimit.gate)=0.3 v(xdut.xlimit.handed)={vpre} v(xdut.xlimit.handedb)=0

.end
