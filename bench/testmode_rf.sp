* testmode_rf: the leakage step entered with RF on

* The analog macro with the drawn core's extraction at -12 dBm into 2 uA, the
* tester's supply up and every sequencer line low, as in step 36. DIS then
* rises at 0.3 us, as the 37th TCLK edge raises it, and opens the precise loop
* and the clamp. The whole top cell with the sequencer's transistors costs
* several times as much for the same RF time, so the lines come from sources
* here and the sequencer's own reset is judged by the testmode_power bench.
.include $ROOT/spice/board.spice
.include $ROOT/spice/wharfrect_analog.spice

.param vpre=1.75

* tester: VDDT up, lines low, DIS through 50 ohm with a 1 ns edge
vvddt vddt 0 {vdd}
vsel_s1 sel_s1 0 0
vsel_s2 sel_s2 0 0
vsel_vout sel_vout 0 0
vsel_vref sel_vref 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vdis_force dis_pin 0 pwl(0 0 0.3u 0 0.301u {vdd})
rdis dis_pin dis 50

xboard rfp rfn board dbm=-12
xdut rfp rfn vout ready atest vddt sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis 0 wharfrect_analog
cstore vout 0 10p
iload vout 0 2u
cready ready 0 20f
catest atest 0 10p

* start near the -12 dBm level: chain nodes and gates at shares of VOUT, the
* precise shunt's gate near its idle level and the clamp handed over. The
* operating point solves the housekeeping around them, so REF_OK starts high.
.ic v(vout)={vpre} v(xdut.xcore.n1)={0.1*vpre} v(xdut.s1)={0.3*vpre}
+ v(xdut.mid)={0.5*vpre} v(xdut.s2)={0.7*vpre} v(xdut.xcore.n5)={0.9*vpre}
+ v(xdut.xcore.g1)={0.1*vpre} v(xdut.xcore.g2)={0.3*vpre} v(xdut.xcore.g3)={0.5*vpre}
+ v(xdut.xcore.g4)={0.7*vpre} v(xdut.xcore.g5)={0.9*vpre} v(xdut.xcore.g6)={0.9*vpre}
+ v(xdut.gp)={0.5*vpre} v(xdut.gn)={0.5*vpre} v(xdut.ct)={0.5*vpre}
+ v(rfp)={0.5*vpre} v(rfn)={0.5*vpre} v(xdut.xlimit.gate)=0.3
+ v(xdut.xlimit.handed)={vpre} v(xdut.xlimit.handedb)=0


* KLU solves the macro about a third faster than the default sparse solver, with
* the same waveforms to seven digits in a 1 us test-mode run at tt
.options klu
.control
set num_threads=1
save v(vout) v(dis) v(ready) v(xdut.ref_ok)
tran 100p 3.5u 0 100p

* the state the run began from
meas tran refok_start find v(xdut.ref_ok) at=0
meas tran vout_start find v(vout) at=0
print refok_start vout_start

* VOUT with DIS high, and its rise over the last 0.5 us (zero when it falls)
meas tran vout_peak max v(vout)
meas tran vout_late_start find v(vout) at=3u
meas tran vout_late_end find v(vout) at=3.5u
let vout_rise_mv = 1000*(vout_late_end - vout_late_start)
let vout_rise_mv = vout_rise_mv*(vout_rise_mv gt 0)
print vout_peak vout_rise_mv
.endc
.end
