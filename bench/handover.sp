* handover: housekeeping from zero, through REF_OK, READY and the clamp's handover

* The chain is a Thevenin source behind its output resistance, with the
* open-circuit level that drives isrc into VOUT at 1.8 V. It ramps from zero in
* 1 us, the overload bench's envelope. Two runs are at +10 dBm-class current
* behind the limiter loop bench's 300 ohm, and one is a light load: 25 uA behind
* 20 kohm, 2.3 V open, where the clamp carries under 20 uA at REF_OK.
.param isrc=5m rsrc=300
vchain src 0 pwl(0 0 1u {1.8 + isrc*rsrc})
rchain src vout {rsrc}
cstore vout 0 10p
vdis dis 0 0

xdecap vout 0 decap
xref vout vref nbias dis refok 0 vref
xdet vout vref nbias dis ready refok 0 ready_det
xlim vout vref nbias dis refok port_gate 0 limiter
cready ready 0 20f

* port shunt on the limiter's driver, the port held at the chain's mid node
rportp vout rfp 1meg
rportn rfp 0 1meg
rportd rfp rfn 1k
xport rfp rfn port_gate 0 port_shunt

.control
set num_threads=1
save v(vout) v(ready) v(refok) v(vref) v(xlim.handed)

* run each source through REF_OK, READY and the clamp's handover, which waits
* for VREF to settle, past the slowest corner's handover
* cases: 1 for 1 mA, 2 for 5 mA, 3 for the light load (ngspice compares numbers only)
foreach case 1 2 3
  if $case eq 1
    alterparam isrc=1m
    alterparam rsrc=300
  end
  if $case eq 2
    alterparam isrc=5m
    alterparam rsrc=300
  end
  if $case eq 3
    alterparam isrc=25u
    alterparam rsrc=20k
  end
  reset
  tran 2n 80u 0 5n uic
  meas tran vout_top max v(vout)
  meas tran t_refok when v(refok)=0.5 rise=1
  echo handover case $case: VOUT peak $&vout_top V, REF_OK at $&t_refok s
  if $case eq 1
    write handover_1ma.raw v(vout) v(ready) v(refok) v(vref) v(xlim.handed)
  end
  if $case eq 2
    write handover_5ma.raw v(vout) v(ready) v(refok) v(vref) v(xlim.handed)
  end
  if $case eq 3
    write handover_light.raw v(vout) v(ready) v(refok) v(vref) v(xlim.handed)
  end
end
.endc
.end
