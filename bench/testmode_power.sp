* testmode_power: TMODE rising together with VDDT

* The sequencer's synthesised netlist with the power-on reset and the level
* shifters, VOUT forced at 1.2 V. The tester raises VDDT and TMODE together
* over 1 us from 0.2 us, so TMODE is never seen low while the logic is powered,
* then gives one TCLK edge at 4 us, which must select S1 (step 1).
.include $ROOT/build/rtl/sequencer.spice

* tester: VDDT and TMODE together, TCLK through 50 ohm with 1 ns edges
vddt_force vddt_pin 0 pwl(0 0 0.2u 0 1.2u {vdd})
rvddt vddt_pin vddt 1
vtmode tmode_pin 0 pwl(0 0 0.2u 0 1.2u {vdd})
rtmode tmode_pin tmode 50
vtclk tclk_pin 0 pwl(0 0 4u 0 4.001u {vdd} 4.011u {vdd} 4.012u 0)
rtclk tclk_pin tclk 50

* VOUT forced at 1.2 V, as in the leakage screen
vout vout 0 1.2
vss_tie VSS 0 0

* device under test
xpor vddt por_n VSS por
xsequencer tclk tmode por_n sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis vddt VSS sequencer
xlevel sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis vout VSS level_shift

* estimated wire load of each line from the sequencer across the macro
cw_s1 sel_s1 0 20f
cw_s2 sel_s2 0 20f
cw_vout sel_vout 0 20f
cw_vref sel_vref 0 20f
cw_c0 code0 0 20f
cw_c1 code1 0 20f
cw_c2 code2 0 20f
cw_c3 code3 0 20f
cw_c4 code4 0 20f
cw_dis dis 0 20f

* the default reltol lets a flip-flop miss its capture on a 1 ns clock edge at ff_hot
.options reltol=1e-4

.control
set num_threads=1
save v(vddt) v(por_n) v(sel_s1) v(sel_s2) v(sel_vout) v(sel_vref)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(dis)
tran 1n 5u 0 5n

* count the lines above VDDT/2 at any time before the first clock edge
let high = 0.5*vecmax(v(vddt))
let power_lines_high = 0
foreach line sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis
  let level = 1e9
  meas tran level max v($line) from=0 to=3.99u
  let power_lines_high = power_lines_high + (level gt high)
  echo "before the first clock: $line peaks at $&level V"
end
print power_lines_high

* the first edge after the reset selects S1 and nothing else
let step1_wrong = 0
foreach line sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis
  let level = 1e9
  meas tran level find v($line) at=4.9u
  let step1_wrong = step1_wrong + (level gt high)
end
let level = -1e9
meas tran level find v(sel_s1) at=4.9u
let step1_wrong = step1_wrong + (level lt high)
print step1_wrong

meas tran por_release when v(por_n)=$&high rise=1
let vddt_at_release = 0
meas tran vddt_at_release find v(vddt) when v(por_n)=$&high rise=1
print vddt_at_release
.endc
.end
