* detector events: fast start-up edges, brown-outs and held levels

* the first run takes the 70 ns edge, and each later run loads its own waveform
vsup src 0 pwl(0 0 70n 1.9)
rsup src vout 100
cstore vout 0 10p
vdis dis 0 0

xref vout vref nbias dis refok 0 vref
xdet vout vref nbias dis ready refok 0 ready_det

* limiter input and wiring on VREF, logic input on READY
cvref vref 0 50f
cready ready 0 20f

.control
set num_threads=1
save vout ready refok

* fast start-up edges, 70 ns and 1 us from zero
tran 5n 80u
let ratio = v(ready)/(v(vout) + 1e-3)
meas tran t_fast when ratio=0.5 rise=1
meas tran v_ready_fast70 find v(vout) at=t_fast
set fast70 = "$&v_ready_fast70"
alter @vsup[pwl] = [ 0 0 1u 1.9 ]
tran 5n 80u
let ratio = v(ready)/(v(vout) + 1e-3)
meas tran t_mid when ratio=0.5 rise=1
meas tran v_ready_fast1u find v(vout) at=t_mid
let v_ready_fast = v_ready_fast1u
if $fast70 < v_ready_fast1u
  let v_ready_fast = $fast70
end
print v_ready_fast

* brown-out from 1.2 to 0.3 V at 1 V/us: READY must be high before the fall and
* low before 0.85 V
alter @vsup[pwl] = [ 0 0 1u 1.2 30u 1.2 30.9u 0.3 ]
tran 1n 45u 0 5n
let ratio = v(ready)/(v(vout) + 1e-3)
meas tran high_fast find ratio at=29.9u
let down_fast = (time gt 29.9e-6) * (ratio gt 0.5)
let v_fall_fast = vecmin(v(vout) + 10*(1 - down_fast))
meas tran refok_fast find v(refok) at=45u
print high_fast v_fall_fast refok_fast
set fallfast = "$&v_fall_fast"
set highfast = "$&high_fast"

* the same brown-out at 1 V/ms
alter @vsup[pwl] = [ 0 0 1u 1.2 30u 1.2 930u 0.3 ]
tran 100n 935u 0 500n
let ratio = v(ready)/(v(vout) + 1e-3)
meas tran high_slow find ratio at=29.9u
let down_slow = (time gt 29.9e-6) * (ratio gt 0.5)
let v_fall_slow = vecmin(v(vout) + 10*(1 - down_slow))
meas tran refok_slow find v(refok) at=935u
print high_slow v_fall_slow refok_slow

* lowest VOUT with READY high on the way down, over both rates; no figure unless
* READY was high before each fall
if $highfast > 0.9
  if high_slow > 0.9
    let v_ready_down = v_fall_slow
    if $fallfast < v_fall_slow
      let v_ready_down = $fallfast
    end
    print v_ready_down
  else
    echo "detector: READY not high before the 1 V/ms fall"
  end
else
  echo "detector: READY not high before the 1 V/us fall"
end

* dead start into levels from 0.3 to 0.85 V: READY must stay low
set heldmax = 0
foreach lev 0.3 0.45 0.6 0.7 0.8 0.85
  alter @vsup[pwl] = [ 0 0 1u $lev ]
  tran 10n 40u 0 50n
  let ratio_held = v(ready)/$lev
  let peak = vecmax(ratio_held)
  echo "READY peak over VOUT, held at $lev V: $&peak"
  if peak > $heldmax
    set heldmax = "$&peak"
  end
end
let ready_held_frac = $heldmax
print ready_held_frac
.endc
.end
