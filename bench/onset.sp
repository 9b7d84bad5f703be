* onset: limiter current against VOUT, clamp and precise loop

* VOUT of two limiters ramped from 1.0 to 2.1 V over 10 ms, slow enough for the
* precise loop's amplifier to follow at 12 nA; the limiter current is read
* through a 0 V source. DC sweeps of this deck stalled at ss_cold.
vramp ramp 0 pwl(0 1.0 10m 2.1)
vdis dis 0 0

* clamp: REF_OK low
vclamp ramp vclamp dc 0
vrefok_low refok_low 0 dc 0
xref1 vclamp vref1 nbias1 dis refok1 0 vref
xlim1 vclamp vref1 nbias1 dis refok_low port_gate1 0 limiter

* precise loop: REF_OK high
vprecise ramp vprecise dc 0
vrefok_high refok_high ramp dc 0.2
xref2 vprecise vref2 nbias2 dis refok2 0 vref
xlim2 vprecise vref2 nbias2 dis refok_high port_gate2 0 limiter

.control
set num_threads=1
save v(ramp) i(vclamp) i(vprecise) v(vref2)
tran 10u 10m

* onset at 1 uA through the limiter, full current at 5 mA
meas tran v_clamp_on find v(ramp) when i(vclamp)=1u
meas tran v_clamp_full find v(ramp) when i(vclamp)=5m
meas tran v_precise_on find v(ramp) when i(vprecise)=1u
meas tran vref_on find v(vref2) when i(vprecise)=1u
meas tran v_precise_full find v(ramp) when i(vprecise)=5m
print v_clamp_on v_clamp_full v_precise_on vref_on v_precise_full

* worst VOUT at full current over both paths
let v_full = max(v_clamp_full, v_precise_full)
print v_full
.endc
.end
