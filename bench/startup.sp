* startup: -12 dBm from all nodes at zero, run on 2 us past READY

.include $ROOT/spice/board.spice
.include $ROOT/spice/wharfrect_analog.spice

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

xboard rfp rfn board dbm=-12
xdut rfp rfn vout ready atest vddt sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis 0 wharfrect_analog
cstore vout 0 10p
rload vout 0 500k
cready ready 0 20f


* KLU solves the macro about a third faster than the default sparse solver, with
* the same waveforms to seven digits in a 1 us test-mode run at tt
.options klu
.control
set num_threads=1

* stop once READY has risen, or at 20 us; a 100 ps step ceiling keeps the run
* inside its time, and the solver's error control still refines the conduction edges
stop when v(ready) > 0.5
save all @m.xdut.xport.xmport.msky130_fd_pr__nfet_01v8[id]
tran 100p 20u 0 100p uic
let last = length(v(vout)) - 1
let vout_ready = v(vout)[last]
let vref_ready = v(xdut.vref)[last]
print vout_ready vref_ready

* time to READY and the lowest VOUT while READY is high, once READY has risen
let ready_high = v(ready) gt 0.5
if vecmax(ready_high) > 0
  meas tran t_ready when v(ready)=0.5 rise=1
  let t_ready_us = t_ready*1e6
  let v_ready_start = vecmin(v(vout) + 10*(1 - ready_high))
  print t_ready_us v_ready_start

  * run on a little past READY; the handover from the clamp to the precise
  * loop is judged on the housekeeping bench, which reaches it at far less cost
  delete all
  let t_end = time[last] + 2u
  stop when time > $&t_end
  resume
else
  echo "startup: READY has not risen within the run"
end

* highest VOUT of the whole run and the levels at its end
let last = length(v(vout)) - 1
let vout_peak = vecmax(v(vout))
let vout_end = v(vout)[last]
let vref_end = v(xdut.vref)[last]
print vout_peak vout_end vref_end
write startup.raw all
.endc
.end
