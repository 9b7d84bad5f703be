* quiescent bench

.param disable=0
* force VOUT up over 10 us, as a tester would
vsup src 0 pwl(0 0 10u 1.2)
rsup src vout 100
cstore vout 0 10p
vdis dis 0 pwl(0 0 10n {disable*1.2})

xref vout vref nbias dis refok 0 vref
xdet vout vref nbias dis ready refok 0 ready_det
xlim vout vref nbias dis refok port_gate 0 limiter
cready ready 0 20f

.control
set num_threads=1
save i(vsup)

* enabled, after start-up and REF_OK
tran 50n 150u
meas tran idraw avg i(vsup) from=140u to=150u
let i_q = -idraw*1e6
print i_q

* disabled
alterparam disable=1
reset
tran 50n 30u
meas tran idis avg i(vsup) from=20u to=30u
let i_q_dis = -idis*1e9
print i_q_dis
.endc
.end
