* testmode: the test sequence on the test-path blocks

* The sequencer is its synthesised netlist of sky130_fd_sc_hd cells (tools/synth_sequencer.py).
* VOUT is forced at 1.2 V, as in the leakage screen, so every step is checked at that level.
.include $ROOT/build/rtl/sequencer.spice

* tester supply: dead for the first 2 us (field state), then ramped to the corner's VDDT
vddt_force vddt_pin 0 pwl(0 0 2u 0 3u {vdd})
rvddt vddt_pin vddt_in 1
vddt_meter vddt_in vddt 0

* tester drivers: 50 ohm, 1 ns edges; TMODE rises at 5 us
vtmode tmode_pin 0 pwl(0 0 5u 0 5.002u {vdd})
rtmode tmode_pin tmode 50
vtclk tclk_pin 0 pwl(
+ 0 0 5.500u 0 5.501u {vdd} 5.511u {vdd} 5.512u 0 9.500u 0
+ 9.501u {vdd} 9.511u {vdd} 9.512u 0 13.500u 0 13.501u {vdd} 13.511u {vdd}
+ 13.512u 0 17.500u 0 17.501u {vdd} 17.511u {vdd} 17.512u 0 21.500u 0
+ 21.501u {vdd} 21.511u {vdd} 21.512u 0 24.500u 0 24.501u {vdd} 24.511u {vdd}
+ 24.512u 0 27.500u 0 27.501u {vdd} 27.511u {vdd} 27.512u 0 27.600u 0
+ 27.601u {vdd} 27.611u {vdd} 27.612u 0 30.600u 0 30.601u {vdd} 30.611u {vdd}
+ 30.612u 0 30.700u 0 30.701u {vdd} 30.711u {vdd} 30.712u 0 30.800u 0
+ 30.801u {vdd} 30.811u {vdd} 30.812u 0 30.900u 0 30.901u {vdd} 30.911u {vdd}
+ 30.912u 0 33.900u 0 33.901u {vdd} 33.911u {vdd} 33.912u 0 34.000u 0
+ 34.001u {vdd} 34.011u {vdd} 34.012u 0 34.100u 0 34.101u {vdd} 34.111u {vdd}
+ 34.112u 0 34.200u 0 34.201u {vdd} 34.211u {vdd} 34.212u 0 34.300u 0
+ 34.301u {vdd} 34.311u {vdd} 34.312u 0 34.400u 0 34.401u {vdd} 34.411u {vdd}
+ 34.412u 0 34.500u 0 34.501u {vdd} 34.511u {vdd} 34.512u 0 34.600u 0
+ 34.601u {vdd} 34.611u {vdd} 34.612u 0 37.600u 0 37.601u {vdd} 37.611u {vdd}
+ 37.612u 0 37.700u 0 37.701u {vdd} 37.711u {vdd} 37.712u 0 37.800u 0
+ 37.801u {vdd} 37.811u {vdd} 37.812u 0 37.900u 0 37.901u {vdd} 37.911u {vdd}
+ 37.912u 0 38.000u 0 38.001u {vdd} 38.011u {vdd} 38.012u 0 38.100u 0
+ 38.101u {vdd} 38.111u {vdd} 38.112u 0 38.200u 0 38.201u {vdd} 38.211u {vdd}
+ 38.212u 0 38.300u 0 38.301u {vdd} 38.311u {vdd} 38.312u 0 38.400u 0
+ 38.401u {vdd} 38.411u {vdd} 38.412u 0 38.500u 0 38.501u {vdd} 38.511u {vdd}
+ 38.512u 0 38.600u 0 38.601u {vdd} 38.611u {vdd} 38.612u 0 38.700u 0
+ 38.701u {vdd} 38.711u {vdd} 38.712u 0 38.800u 0 38.801u {vdd} 38.811u {vdd}
+ 38.812u 0 38.900u 0 38.901u {vdd} 38.911u {vdd} 38.912u 0 39.000u 0
+ 39.001u {vdd} 39.011u {vdd} 39.012u 0 42.000u 0 42.001u {vdd} 42.011u {vdd}
+ 42.012u 0 45.000u 0 45.001u {vdd} 45.011u {vdd} 45.012u 0 48.000u 0
+ 48.001u {vdd} 48.011u {vdd} 48.012u 0 48.100u 0 48.101u {vdd} 48.111u {vdd}
+ 48.112u 0
+ )
rtclk tclk_pin tclk 50

* VOUT forced at 1.2 V through 10 ohm, with its own meters for the sink and the other blocks
vout_force vout_pin 0 1.2
rvout vout_pin vout 10
vsink_meter vout vout_sink 0
vblock_meter vout vout_blocks 0

* stand-in for the reference: res_high_po divider of VOUT, 0.45 V behind 170 kohm, about the
* reference's own output resistance
xref_top vout vref VSS sky130_fd_pr__res_high_po w=0.35 l=453
xref_bottom vref VSS VSS sky130_fd_pr__res_high_po w=0.35 l=272

* stand-ins for the chain's stage outputs: S1 = VOUT/3 and S2 = 2 VOUT/3, behind 20 kohm
xstage_top vout s2 VSS sky130_fd_pr__res_high_po w=1 l=92
xstage_mid s2 s1 VSS sky130_fd_pr__res_high_po w=1 l=92
xstage_bottom s1 VSS VSS sky130_fd_pr__res_high_po w=1 l=92
vss_tie VSS 0 0

* tester load on ATEST
catest atest 0 10p

* device under test
xsequencer tclk tmode sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis vddt VSS sequencer
xlevel sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis vout_blocks VSS level_shift
xmux atest s1 s2 vout_blocks vrefb sel_s1 sel_s2 sel_vout sel_vref VSS test_mux
xbuffer vref vrefb vbn vddt VSS vref_buffer
xsink vout_sink vbn code0 code1 code2 code3 code4 VSS load_sink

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

* two more muxes, every select low, with ATEST held at VSS and at VOUT: their meters give the
* off leakage of all four channels in each direction
vmux_low_meter mux_low 0 0
xmux_low mux_low s1 s2 vout vrefb VSS VSS VSS VSS VSS test_mux
vmux_high_meter vout mux_high 0
xmux_high mux_high s1 s2 vout vrefb VSS VSS VSS VSS VSS test_mux

* The default reltol lets a flip-flop miss its capture on a 1 ns clock edge at ff_hot.
.options reltol=1e-4

.control
set num_threads=1
save v(atest) v(s1) v(s2) v(vout) v(vref) v(vrefb) v(vddt) v(sel_s1) v(sel_s2) v(sel_vout) v(sel_vref)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(dis) i(vsink_meter) i(vblock_meter)
+ i(vmux_low_meter) i(vmux_high_meter) i(vddt_meter)
tran 5n 50u 0 50n

let vdd_level = 1e9
meas tran vdd_level find v(vddt) at=47.9e-6

* check every line of the sequencer at the end of the steps it holds: reset with VDDT dead and live,
* steps 1 to 6, 8, 12, 20, 35, 36, 37, and 37 again after two more clocks
compose check_time values 1.9e-6 4.9e-6 9.4e-6 13.4e-6 17.4e-6 21.4e-6 24.4e-6 27.4e-6 30.5e-6 33.8e-6 37.5e-6 41.9e-6 44.9e-6 47.9e-6 49.9e-6
compose want_s1    values 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0
compose want_s2    values 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0
compose want_vout  values 0 0 0 0 1 0 1 1 1 1 1 1 0 0 0
compose want_vref  values 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0
compose want_code  values 0 0 0 0 0 0 1 2 4 8 16 31 0 0 0
compose want_dis   values 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1
let logic_errors = 0
let index = 0
while index < length(check_time)
  let when = check_time[index]
  let high = 0.5 * vdd_level
  let level_s1 = 1e9
  let level_s2 = 1e9
  let level_vout = 1e9
  let level_vref = 1e9
  let level_dis = 1e9
  meas tran level_s1 find v(sel_s1) at=$&when
  meas tran level_s2 find v(sel_s2) at=$&when
  meas tran level_vout find v(sel_vout) at=$&when
  meas tran level_vref find v(sel_vref) at=$&when
  meas tran level_dis find v(dis) at=$&when
  let word = 0
  let weight = 1
  let unread = 0
  foreach line code0 code1 code2 code3 code4
    let level = 1e9
    meas tran level find v($line) at=$&when
    let word = word + weight * (level gt high)
    let weight = 2 * weight
    let unread = unread + (level gt 10)
  end
  let wrong = ((level_s1 gt high) ne want_s1[index]) + ((level_s2 gt high) ne want_s2[index])
  let wrong = wrong + ((level_vout gt high) ne want_vout[index]) + ((level_vref gt high) ne want_vref[index])
  let wrong = wrong + ((level_dis gt high) ne want_dis[index]) + (word ne want_code[index])
  let unread = unread + (level_s1 gt 10) + (level_s2 gt 10) + (level_vout gt 10) + (level_vref gt 10)
  let wrong = wrong + unread + (level_dis gt 10)
  if wrong > 0
    echo "wrong lines at $&when s: s1 $&level_s1 s2 $&level_s2 vout $&level_vout vref $&level_vref code $&word dis $&level_dis"
  end
  let logic_errors = logic_errors + wrong
  let index = index + 1
end

* ATEST against the node each step selects: S1, S2, VOUT, then VREF itself through the buffer
compose atest_time values 9.4e-6 13.4e-6 17.4e-6 21.4e-6 24.4e-6 27.4e-6 37.5e-6 41.9e-6
compose atest_node values 1 2 3 4 3 3 3 3
let atest_err_mv = 0
let index = 0
while index < length(atest_time)
  let when = atest_time[index]
  let node = atest_node[index]
  let reading = 1e9
  let target = -1e9
  meas tran reading find v(atest) at=$&when
  if node = 1
    meas tran target find v(s1) at=$&when
  end
  if node = 2
    meas tran target find v(s2) at=$&when
  end
  if node = 3
    meas tran target find v(vout) at=$&when
  end
  if node = 4
    meas tran target find v(vref) at=$&when
  end
  let error_mv = 1000 * abs(reading - target)
  echo "ATEST at $&when s: $&reading V against $&target V"
  let atest_err_mv = atest_err_mv + (error_mv - atest_err_mv) * (error_mv gt atest_err_mv)
  let index = index + 1
end

* step 4: settling of ATEST from the VOUT that step 3 left on it, and its reading 2 us in
let settle_final = 1e9
meas tran settle_final find v(atest) at=21.4e-6
let settle_error = abs(v(atest) - settle_final)
let settle_cross = 1e9
meas tran settle_cross when settle_error=1e-3 cross=last from=17.5e-6 to=21.4e-6
let atest_settle_us = 1e6 * (settle_cross - 17.5e-6)
let reading_2us = 1e9
let vref_2us = -1e9
meas tran reading_2us find v(atest) at=19.5e-6
meas tran vref_2us find v(vref) at=19.5e-6
let atest_vref_2us_mv = 1000 * abs(reading_2us - vref_2us)

* sink current against its code, as a share of 2 uA a unit
compose sink_time values 24.4e-6 27.4e-6 30.5e-6 33.8e-6 37.5e-6 41.9e-6
compose sink_code values 1 2 4 8 16 31
let sink_err_pct = 0
let index = 0
while index < length(sink_time)
  let when = sink_time[index]
  let current = -1e9
  meas tran current find i(vsink_meter) at=$&when
  let code = sink_code[index]
  let unit_ua = 1e6 * current / code
  echo "sink at code $&code: $&unit_ua uA a unit"
  let error_pct = 100 * abs(unit_ua / 2 - 1)
  let sink_err_pct = sink_err_pct + (error_pct - sink_err_pct) * (error_pct gt sink_err_pct)
  if index = 0
    let sink_unit_ua = unit_ua
  end
  let index = index + 1
end

* Leakage is averaged over the last 0.9 us of a held state, because single time points of a meter
* carry several nA of solver noise from the 15 uA that the stand-ins draw from VOUT.
* sink with VDDT dead, in reset, and in steps 36 and 37
compose window_end values 1.9e-6 4.9e-6 44.9e-6 47.9e-6 49.9e-6
let sink_off_na = 0
let mux_off_na = 0
let index = 0
while index < length(window_end)
  let window_to = window_end[index]
  let window_from = window_to - 0.9e-6
  let average = 1e9
  meas tran average avg i(vsink_meter) from=$&window_from to=$&window_to
  let leak_na = 1e9 * abs(average)
  let sink_off_na = sink_off_na + (leak_na - sink_off_na) * (leak_na gt sink_off_na)

  * mux off leakage in both directions
  let average = 1e9
  meas tran average avg i(vmux_low_meter) from=$&window_from to=$&window_to
  let leak_na = 1e9 * abs(average)
  let mux_off_na = mux_off_na + (leak_na - mux_off_na) * (leak_na gt mux_off_na)
  let average = 1e9
  meas tran average avg i(vmux_high_meter) from=$&window_from to=$&window_to
  let leak_na = 1e9 * abs(average)
  let mux_off_na = mux_off_na + (leak_na - mux_off_na) * (leak_na gt mux_off_na)
  let index = index + 1
end

* draw of the level shifter and mux from VOUT in the leakage screen, and with VDDT dead
let average = 1e9
meas tran average avg i(vblock_meter) from=47e-6 to=47.9e-6
let vout_draw_na = 1e9 * abs(average)
let average = 1e9
meas tran average avg i(vblock_meter) from=1e-6 to=1.9e-6
let vout_draw_dead_na = 1e9 * abs(average)

* disturbance of VREF while VDDT comes up, and through the sequence
let vref_rest = 1e9
meas tran vref_rest find v(vref) at=1.9e-6
let vref_shift = abs(v(vref) - vref_rest)
let vref_peak = 1e9
meas tran vref_peak max vref_shift from=2e-6 to=5e-6
let vref_powerup_mv = 1000 * vref_peak
let vref_peak = 1e9
meas tran vref_peak max vref_shift from=5e-6 to=50e-6
let vref_glitch_mv = 1000 * vref_peak

* supply of the test logic and buffer in step 37
let vddt_draw = 1e9
meas tran vddt_draw find i(vddt_meter) at=47.9e-6
let vddt_ua = 1e6 * vddt_draw

echo "logic_errors = $&logic_errors"
echo "atest_err_mv = $&atest_err_mv"
echo "atest_settle_us = $&atest_settle_us"
echo "atest_vref_2us_mv = $&atest_vref_2us_mv"
echo "sink_unit_ua = $&sink_unit_ua"
echo "sink_err_pct = $&sink_err_pct"
echo "sink_off_na = $&sink_off_na"
echo "mux_off_na = $&mux_off_na"
echo "vout_draw_na = $&vout_draw_na"
echo "vout_draw_dead_na = $&vout_draw_dead_na"
echo "vref_powerup_mv = $&vref_powerup_mv"
echo "vref_glitch_mv = $&vref_glitch_mv"
echo "vddt_ua = $&vddt_ua"
.endc

.end
