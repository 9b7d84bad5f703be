* detector bench

.param ramp=0
vslow slow 0 pwl(0 0 10n 0.8 40u 0.8 240u 1.05 440u 0.8)
vfast fast 0 pwl(0 0 70n 1.9)
vmid mid 0 pwl(0 0 1u 1.9)
bsup src 0 v = ramp == 0 ? v(slow) : ramp == 1 ? v(fast) : v(mid)
rsup src vout 100
cstore vout 0 10p
vdis dis 0 0

xref vout vref nbias dis refok 0 vref
xdet vout vref nbias dis ready refok 0 ready_det

* limiter input and wiring on VREF, logic input on READY
cvref vref 0 50f
cready ready 0 20f

.control
set num_threads=1
save vout ready

* slow ramp up and down
tran 50n 440u
let ratio = v(ready)/(v(vout) + 1e-3)
meas tran t_rise when ratio=0.5 rise=1
meas tran t_fall when ratio=0.5 fall=1
meas tran v_rise find v(vout) at=t_rise
meas tran v_fall find v(vout) at=t_fall
let v_hyst = v_rise - v_fall
meas tran frac_high find ratio at=240u
print v_rise
print v_hyst

* fast start-up edges, 70 ns and 1 us from zero
alterparam ramp=1
reset
tran 5n 80u
let ratio = v(ready)/(v(vout) + 1e-3)
meas tran t_fast when ratio=0.5 rise=1
meas tran v_ready_fast70 find v(vout) at=t_fast
set fast70 = "$&v_ready_fast70"
alterparam ramp=2
reset
tran 5n 80u
let ratio = v(ready)/(v(vout) + 1e-3)
meas tran t_mid when ratio=0.5 rise=1
meas tran v_ready_fast1u find v(vout) at=t_mid
let v_ready_fast = v_ready_fast1u
if $fast70 < v_ready_fast1u
  let v_ready_fast = $fast70
end
print v_ready_fast
.endc
.end
