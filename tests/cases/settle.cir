settling output with a 1.7 us time constant and 915 MHz ripple
Bout out 0 V = 1.0 + 0.1*exp(-time/1.7u) + 0.02*sin(2*pi*915e6*time)
Rout out 0 1meg

.control
set num_threads=1
tran 60p 3u
write settle_3us.raw v(out)
tran 60p 20u
write settle_20us.raw v(out)
.endc
.end
