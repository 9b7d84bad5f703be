* testmode: the test sequence on the test-path blocks

* The sequencer is its synthesised netlist of sky130_fd_sc_hd cells (tools/synth_sequencer.py).
* VOUT is forced at 1.2 V, as in the leakage screen, so every step is checked at that level.
.include $ROOT/build/rtl/sequencer.spice

* tester supply: dead for the first 2 us (field state), then ramped to the corner's VDDT
vddt_force vddt_pin 0 pwl(0 0 2u 0 3u {vdd})
rvddt vddt_pin vddt_in 1
vddt_meter vddt_in vddt 0

* tester drivers: 50 ohm, 1 ns edges; TMODE rises at 5 us. Steps 1 and 2 last 16 us,
* because ATEST settles on S1 and S2 through the mux's stage filters (200 kohm)
vtmode tmode_pin 0 pwl(0 0 5u 0 5.002u {vdd})
rtmode tmode_pin tmode 50
vtclk tclk_pin 0 pwl(
+ 0 0 5.500u 0 5.501u {vdd} 5.511u {vdd} 5.512u 0 21.500u 0
+ 21.501u {vdd} 21.511u {vdd} 21.512u 0 37.500u 0 37.501u {vdd} 37.511u {vdd}
+ 37.512u 0 41.500u 0 41.501u {vdd} 41.511u {vdd} 41.512u 0 45.500u 0
+ 45.501u {vdd} 45.511u {vdd} 45.512u 0 48.500u 0 48.501u {vdd} 48.511u {vdd}
+ 48.512u 0 51.500u 0 51.501u {vdd} 51.511u {vdd} 51.512u 0 51.600u 0
+ 51.601u {vdd} 51.611u {vdd} 51.612u 0 54.600u 0 54.601u {vdd} 54.611u {vdd}
+ 54.612u 0 54.700u 0 54.701u {vdd} 54.711u {vdd} 54.712u 0 54.800u 0
+ 54.801u {vdd} 54.811u {vdd} 54.812u 0 54.900u 0 54.901u {vdd} 54.911u {vdd}
+ 54.912u 0 57.900u 0 57.901u {vdd} 57.911u {vdd} 57.912u 0 58.000u 0
+ 58.001u {vdd} 58.011u {vdd} 58.012u 0 58.100u 0 58.101u {vdd} 58.111u {vdd}
+ 58.112u 0 58.200u 0 58.201u {vdd} 58.211u {vdd} 58.212u 0 58.300u 0
+ 58.301u {vdd} 58.311u {vdd} 58.312u 0 58.400u 0 58.401u {vdd} 58.411u {vdd}
+ 58.412u 0 58.500u 0 58.501u {vdd} 58.511u {vdd} 58.512u 0 58.600u 0
+ 58.601u {vdd} 58.611u {vdd} 58.612u 0 61.600u 0 61.601u {vdd} 61.611u {vdd}
+ 61.612u 0 61.700u 0 61.701u {vdd} 61.711u {vdd} 61.712u 0 61.800u 0
+ 61.801u {vdd} 61.811u {vdd} 61.812u 0 61.900u 0 61.901u {vdd} 61.911u {vdd}
+ 61.912u 0 62.000u 0 62.001u {vdd} 62.011u {vdd} 62.012u 0 62.100u 0
+ 62.101u {vdd} 62.111u {vdd} 62.112u 0 62.200u 0 62.201u {vdd} 62.211u {vdd}
+ 62.212u 0 62.300u 0 62.301u {vdd} 62.311u {vdd} 62.312u 0 62.400u 0
+ 62.401u {vdd} 62.411u {vdd} 62.412u 0 62.500u 0 62.501u {vdd} 62.511u {vdd}
+ 62.512u 0 62.600u 0 62.601u {vdd} 62.611u {vdd} 62.612u 0 62.700u 0
+ 62.701u {vdd} 62.711u {vdd} 62.712u 0 62.800u 0 62.801u {vdd} 62.811u {vdd}
+ 62.812u 0 62.900u 0 62.901u {vdd} 62.911u {vdd} 62.912u 0 63.000u 0
+ 63.001u {vdd} 63.011u {vdd} 63.012u 0 66.000u 0 66.001u {vdd} 66.011u {vdd}
+ 66.012u 0 69.000u 0 69.001u {vdd} 69.011u {vdd} 69.012u 0 72.000u 0
+ 72.001u {vdd} 72.011u {vdd} 72.012u 0 72.100u 0 72.101u {vdd} 72.111u {vdd}
+ 72.112u 0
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
xpor vddt por_n VSS por
xsequencer tclk tmode por_n sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis vddt VSS sequencer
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
* every node, for the stress of the test path in bench/testmode_post.py
save all
tran 5n 74u 0 50n

let vdd_level = 1e9
meas tran vdd_level find v(vddt) at=71.9e-6

* check every line of the sequencer at the end of the steps it holds: reset with VDDT dead and live,
* steps 1 to 6, 8, 12, 20, 35, 36, 37, and 37 again after two more clocks
compose check_time values 1.9e-6 4.9e-6 21.4e-6 37.4e-6 41.4e-6 45.4e-6 48.4e-6 51.4e-6 54.5e-6 57.8e-6 61.5e-6 65.9e-6 68.9e-6 71.9e-6 73.9e-6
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
compose atest_time values 21.4e-6 37.4e-6 41.4e-6 45.4e-6 48.4e-6 51.4e-6 61.5e-6 65.9e-6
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
meas tran settle_final find v(atest) at=45.4e-6
let settle_error = abs(v(atest) - settle_final)
let settle_cross = 1e9
meas tran settle_cross when settle_error=1e-3 cross=last from=41.5e-6 to=45.4e-6
let atest_settle_us = 1e6 * (settle_cross - 41.5e-6)
let reading_2us = 1e9
let vref_2us = -1e9
meas tran reading_2us find v(atest) at=43.5e-6
meas tran vref_2us find v(vref) at=43.5e-6
let atest_vref_2us_mv = 1000 * abs(reading_2us - vref_2us)

* sink current against its code, as a share of 2 uA a unit
compose sink_time values 48.4e-6 51.4e-6 54.5e-6 57.8e-6 61.5e-6 65.9e-6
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
compose window_end values 1.9e-6 4.9e-6 68.9e-6 71.9e-6 73.9e-6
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
meas tran average avg i(vblock_meter) from=71e-6 to=71.9e-6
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
meas tran vref_peak max vref_shift from=5e-6 to=74e-6
let vref_glitch_mv = 1000 * vref_peak

* supply of the test logic and buffer in step 37
let vddt_draw = 1e9
meas tran vddt_draw find i(vddt_meter) at=71.9e-6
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
write testmode.raw
.endc

.end
