* overload: +10 dBm envelope steps from three states

.include $ROOT/spice/board.spice
.include $ROOT/spice/wharfrect_analog.spice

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

* precharge: chain nodes in proportion to VOUT, gates on their sources
.ic v(vout)={vpre} v(xdut.xcore.n1)={0.1*vpre} v(xdut.s1)={0.3*vpre} v(xdut.mid)={0.5*vpre}
+ v(xdut.s2)={0.7*vpre} v(xdut.xcore.n5)={0.9*vpre} v(xdut.xcore.g1)={0.1*vpre} v(xdut.xcore.g2)={0.3*vpre}
+ v(xdut.xcore.g3)={0.5*vpre} v(xdut.xcore.g4)={0.7*vpre} v(xdut.xcore.g5)={0.9*vpre} v(xdut.xcore.g6)={0.9*vpre}
+ v(xdut.gp)={0.5*vpre} v(xdut.gn)={0.5*vpre} v(xdut.ct)={0.5*vpre} v(rfp)={0.5*vpre} v(rfn)={0.5*vpre}

.control
set num_threads=1
save all @m.xdut.xport.xmport.msky130_fd_pr__nfet_01v8[id]

* step from just under the precise loop's onset, 2 uA load
tran 40p 3u 0 40p
meas tran vmax_warm max v(vout)
meas tran refok_warm find v(xdut.ref_ok) at=0
let vout_max = vmax_warm
print vout_max refok_warm
write overload_warm.raw

* step into a dead macro: uic takes the .ic lines too, so the precharge is
* set to zero first and every node starts at zero
alterparam vpre=0
reset
tran 40p 3u 0 40p uic
meas tran vmax_cold max v(vout)
let vout_max = vmax_cold
print vout_max

* lowest VOUT while READY is high, printed only if READY rose
let ready_high = v(ready) gt 0.5
if vecmax(ready_high) > 0
  let v_ready_cold = vecmin(v(vout) + 10*(1 - ready_high))
  print v_ready_cold
else
  echo "cold: READY did not rise in the run"
end
write overload_cold.raw

* step from the steady state at -5 dBm into 20 kohm (VOUT 1.1 V). Without
* uic the operating point holds the chain at its .ic shares and solves the
* reference, REF_OK and the clamp's arming from them.
alterparam vpre=1.1
alterparam dbm_low=-5
alterparam t_step=0.1u
alterparam rl=20k
alterparam il=0
reset
tran 40p 2.6u 0 40p
meas tran refok_start find v(xdut.ref_ok) at=0
meas tran vref_start find v(xdut.vref) at=0
meas tran vout_start find v(vout) at=0
let ref_ok_start = refok_start/vout_start
print refok_start vref_start ref_ok_start
meas tran vmax_steady max v(vout)
let vout_max = vmax_steady
print vout_max
write overload_steady.raw
.endc
.end
