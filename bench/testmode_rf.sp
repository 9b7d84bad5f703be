* testmode_rf: test mode entered with RF on, TMODE rising with VDDT

* The whole top cell: the sequencer's synthesised netlist, the power-on reset
* and the analog macro with the drawn core's extraction, at -12 dBm into 2 uA.
.include $ROOT/spice/board.spice
.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/spice/wharfrect_analog.spice
.include $ROOT/spice/wharfrect.spice

.param vpre=1.7

* tester: VDDT and TMODE ramp up together, then 40 TCLK pulses at 50 MHz from
* 1.2 us, all through 50 ohm with 1 ns edges. The 37th edge raises DIS at
* 1.92 us, and TCLK then stops, because every edge costs the solver many steps.
vddt_force vddt_pin 0 pwl(0 0 0.2u 0 0.7u {vdd})
rvddt vddt_pin vddt 1
vtmode_force tmode_pin 0 pwl(0 0 0.2u 0 0.7u {vdd})
rtmode tmode_pin tmode 50
vtclk_force tclk_pin 0 pwl(0 0 1.200u 0 1.201u {vdd} 1.210u {vdd} 1.211u 0 1.220u 0 1.221u {vdd}
+ 1.230u {vdd} 1.231u 0 1.240u 0 1.241u {vdd} 1.250u {vdd} 1.251u 0 1.260u 0 1.261u {vdd} 1.270u
+ {vdd} 1.271u 0 1.280u 0 1.281u {vdd} 1.290u {vdd} 1.291u 0 1.300u 0 1.301u {vdd} 1.310u {vdd}
+ 1.311u 0 1.320u 0 1.321u {vdd} 1.330u {vdd} 1.331u 0 1.340u 0 1.341u {vdd} 1.350u {vdd} 1.351u
+ 0 1.360u 0 1.361u {vdd} 1.370u {vdd} 1.371u 0 1.380u 0 1.381u {vdd} 1.390u {vdd} 1.391u 0
+ 1.400u 0 1.401u {vdd} 1.410u {vdd} 1.411u 0 1.420u 0 1.421u {vdd} 1.430u {vdd} 1.431u 0 1.440u
+ 0 1.441u {vdd} 1.450u {vdd} 1.451u 0 1.460u 0 1.461u {vdd} 1.470u {vdd} 1.471u 0 1.480u 0
+ 1.481u {vdd} 1.490u {vdd} 1.491u 0 1.500u 0 1.501u {vdd} 1.510u {vdd} 1.511u 0 1.520u 0 1.521u
+ {vdd} 1.530u {vdd} 1.531u 0 1.540u 0 1.541u {vdd} 1.550u {vdd} 1.551u 0 1.560u 0 1.561u {vdd}
+ 1.570u {vdd} 1.571u 0 1.580u 0 1.581u {vdd} 1.590u {vdd} 1.591u 0 1.600u 0 1.601u {vdd} 1.610u
+ {vdd} 1.611u 0 1.620u 0 1.621u {vdd} 1.630u {vdd} 1.631u 0 1.640u 0 1.641u {vdd} 1.650u {vdd}
+ 1.651u 0 1.660u 0 1.661u {vdd} 1.670u {vdd} 1.671u 0 1.680u 0 1.681u {vdd} 1.690u {vdd} 1.691u
+ 0 1.700u 0 1.701u {vdd} 1.710u {vdd} 1.711u 0 1.720u 0 1.721u {vdd} 1.730u {vdd} 1.731u 0
+ 1.740u 0 1.741u {vdd} 1.750u {vdd} 1.751u 0 1.760u 0 1.761u {vdd} 1.770u {vdd} 1.771u 0 1.780u
+ 0 1.781u {vdd} 1.790u {vdd} 1.791u 0 1.800u 0 1.801u {vdd} 1.810u {vdd} 1.811u 0 1.820u 0
+ 1.821u {vdd} 1.830u {vdd} 1.831u 0 1.840u 0 1.841u {vdd} 1.850u {vdd} 1.851u 0 1.860u 0 1.861u
+ {vdd} 1.870u {vdd} 1.871u 0 1.880u 0 1.881u {vdd} 1.890u {vdd} 1.891u 0 1.900u 0 1.901u {vdd}
+ 1.910u {vdd} 1.911u 0 1.920u 0 1.921u {vdd} 1.930u {vdd} 1.931u 0 1.940u 0 1.941u {vdd} 1.950u
+ {vdd} 1.951u 0 1.960u 0 1.961u {vdd} 1.970u {vdd} 1.971u 0 1.980u 0 1.981u {vdd} 1.990u {vdd}
+ 1.991u 0)
rtclk tclk_pin tclk 50

xboard rfp rfn board dbm=-12
xdut rfp rfn vout ready atest tclk tmode vddt 0 wharfrect
cstore vout 0 10p
iload vout 0 2u
cready ready 0 20f
catest atest 0 10p

* start near the -12 dBm level: chain nodes and gates at shares of VOUT. The
* operating point solves the housekeeping around them, so REF_OK starts high.
.ic v(vout)={vpre} v(xdut.xanalog.xcore.n1)={0.1*vpre} v(xdut.xanalog.s1)={0.3*vpre}
+ v(xdut.xanalog.mid)={0.5*vpre} v(xdut.xanalog.s2)={0.7*vpre} v(xdut.xanalog.xcore.n5)={0.9*vpre}
+ v(xdut.xanalog.xcore.g1)={0.1*vpre} v(xdut.xanalog.xcore.g2)={0.3*vpre} v(xdut.xanalog.xcore.g3)={0.5*vpre}
+ v(xdut.xanalog.xcore.g4)={0.7*vpre} v(xdut.xanalog.xcore.g5)={0.9*vpre} v(xdut.xanalog.xcore.g6)={0.9*vpre}
+ v(xdut.xanalog.gp)={0.5*vpre} v(xdut.xanalog.gn)={0.5*vpre} v(xdut.xanalog.ct)={0.5*vpre}
+ v(rfp)={0.5*vpre} v(rfn)={0.5*vpre}

.control
set num_threads=1
save v(vout) v(vddt) v(tclk) v(ready) v(xdut.xanalog.ref_ok) v(xdut.por_n)
+ v(xdut.sel_s1) v(xdut.sel_s2) v(xdut.sel_vout) v(xdut.sel_vref)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.dis)
tran 40p 3.6u 0 40p

* the state the run began from
let refok_start = v(xdut.xanalog.ref_ok)[0]
let vout_start = v(vout)[0]
print refok_start vout_start

* every sequencer line stays low from power-up to the first clock edge
let high = 0.5*vecmax(v(vddt))
let power_lines_high = 0
foreach line sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis
  let level = 1e9
  meas tran level max v(xdut.$line) from=0.2u to=1.2u
  let power_lines_high = power_lines_high + (level gt high)
  echo "before the first clock: $line peaks at $&level V"
end
print power_lines_high

* the sequence reaches the leakage step: DIS high after 37 edges
let dis_level = 1e9
meas tran dis_level find v(xdut.dis) at=2.1u
echo "DIS 0.18 us after the 37th edge: $&dis_level V"

* VOUT with RF on through every step, and in the last microsecond with DIS high
meas tran vout_peak max v(vout)
meas tran vout_late_start find v(vout) at=2.6u
meas tran vout_late_end find v(vout) at=3.6u
let vout_rise_last_us = vout_late_end - vout_late_start
print vout_peak vout_rise_last_us
if dis_level > high
  let dis_reached = 1
else
  let dis_reached = 0
end
print dis_reached
.endc
.end
