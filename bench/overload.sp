* overload: +10 dBm envelope steps, from VOUT just under onset and from zero

.include $ROOT/spice/board.spice
.include $ROOT/spice/wharfrect_analog.spice

.param vpre=1.7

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

* envelope from off to +10 dBm over 915 cycles (1 us)
xboard rfp rfn board dbm=10 lser=72.5n cshunt=0.566p ramp_cycles=915
xdut rfp rfn vout ready atest vddt sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis 0 wharfrect_analog
cstore vout 0 10p
iload vout 0 2u
cready ready 0 20f

* precharge: chain nodes in proportion to VOUT, gates on their sources
.ic v(vout)={vpre} v(xdut.xcore.n1)={0.1*vpre} v(xdut.s1)={0.3*vpre} v(xdut.mid)={0.5*vpre}
+ v(xdut.s2)={0.7*vpre} v(xdut.xcore.n5)={0.9*vpre} v(xdut.xcore.g1)={0.1*vpre} v(xdut.xcore.g2)={0.3*vpre}
+ v(xdut.xcore.g3)={0.5*vpre} v(xdut.xcore.g4)={0.7*vpre} v(xdut.xcore.g5)={0.9*vpre} v(xdut.xcore.g6)={0.9*vpre}
+ v(xdut.gp)={0.5*vpre} v(xdut.gn)={0.5*vpre} v(xdut.ct)={0.5*vpre} v(rfp)={0.5*vpre} v(rfn)={0.5*vpre}

.control
set num_threads=1

* step from just under the limiter's onset
tran 40p 3u 0 40p
meas tran vmax_warm max v(vout)
let vout_max = vmax_warm
print vout_max
write overload_warm.raw all

* step into a dead macro: uic takes the .ic lines too, so the precharge is
* set to zero first and every node starts at zero; each run prints its own
* vout_max
alterparam vpre=0
reset
tran 40p 3u 0 40p uic
meas tran vmax_cold max v(vout)
* lowest VOUT while READY is high, 10 V if READY never rises
let ready_high = v(ready) gt 0.5
let v_ready_cold = vecmin(v(vout) + 10*(1 - ready_high))
let vout_max = vmax_cold
print vout_max v_ready_cold
write overload_cold.raw all
.endc
.end
