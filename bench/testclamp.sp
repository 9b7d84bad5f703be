* testclamp: test-mode clamp against VOUT, DIS high

* VOUT ramped from 1.0 to 2.0 V over 1 ms with DIS following it, as the level
* shifter drives it; the draw is read through a 0 V source
vramp ramp 0 pwl(0 1.0 1m 2.0)
vsense ramp vout dc 0
edis dis 0 vout 0 1

xref vout vref nbias dis refok 0 vref
xlim vout vref nbias dis refok port_gate 0 limiter

.control
set num_threads=1
save v(ramp) i(vsense)
tran 0.5u 1m 0 0.5u

* draw at 1.2 V, level at the chain's spare current at -12 dBm and above
let i = i(vsense)
meas tran i_draw find i at=0.2m
meas tran v_5u find v(ramp) when i=5u
meas tran v_20u find v(ramp) when i=20u
let i_draw_na = i_draw*1e9
print i_draw_na v_5u v_20u
.endc
.end
