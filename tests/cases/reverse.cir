* reverse: one rectifier nfet swept from forward to reverse conduction
.include kit_tt.spice

* anode held at 0.5 V and the gate at 1.2 V; the cathode ramps from 0.3 to
* 0.9 V over 1 ms, so the device conducts forward first and backwards once
* the cathode passes 0.5 V, with displacement currents far under the channel's
vdrive drive 0 dc 0.5
vanode drive anode dc 0
vgate gate 0 dc 1.2
vcath cathode 0 pwl(0 0.3 1m 0.9)
xm anode gate cathode anode sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1
tran 10u 1m
write reverse.raw v(cathode) i(vanode) i(vcath) @m.xm.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
