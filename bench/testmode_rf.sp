* testmode_rf: test mode entered with RF on, TMODE rising with VDDT

* The whole top cell: the sequencer's synthesised netlist, the power-on reset
* and the analog macro with the drawn core's extraction, at -12 dBm into 2 uA.
.include $ROOT/spice/board.spice
.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/spice/wharfrect_analog.spice
.include $ROOT/spice/wharfrect.spice

.param vpre=1.7

* tester: VDDT and TMODE ramp up together, TCLK at 50 MHz from 1.2 us, all
* through 50 ohm with 1 ns edges
vddt_force vddt_pin 0 pwl(0 0 0.2u 0 0.7u {vdd})
rvddt vddt_pin vddt 1
vtmode_force tmode_pin 0 pwl(0 0 0.2u 0 0.7u {vdd})
rtmode tmode_pin tmode 50
vtclk_force tclk_pin 0 pulse(0 {vdd} 1.2u 1n 1n 9n 20n)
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
tran 40p 4.6u 0 40p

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
meas tran dis_level find v(xdut.dis) at=2.2u
echo "DIS 0.26 us after the 37th edge: $&dis_level V"

* VOUT with RF on through every step, and in the last microsecond with DIS high
meas tran vout_peak max v(vout)
meas tran vout_late_start find v(vout) at=3.6u
meas tran vout_late_end find v(vout) at=4.6u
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
