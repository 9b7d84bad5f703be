* detector bench

* VOUT ramps slowly up and down through the thresholds
vsup src 0 pwl(0 0 10n 0.8 40u 0.8 240u 1.05 440u 0.8)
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
save vout ready refok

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

.endc
.end
