* handover: housekeeping from zero at +10 dBm-class current

* The chain is a Thevenin source behind its output resistance, the limiter
* loop bench's 300 ohm, with the open-circuit level that drives isrc into
* VOUT at 1.8 V. It ramps from zero in 1 us, the overload bench's envelope.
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
save v(vout) v(ready) v(refok)

* run each current through REF_OK and READY, past the slowest corner's handover
foreach current 1m 5m
  alterparam isrc=$current
  reset
  tran 2n 50u 0 5n uic
  meas tran vout_top max v(vout)
  meas tran t_refok when v(refok)=0.5 rise=1
  echo handover at $current: VOUT peak $&vout_top V, REF_OK at $&t_refok s
  if $current eq 1m
    write handover_1ma.raw v(vout) v(ready) v(refok)
  else
    write handover_5ma.raw v(vout) v(ready) v(refok)
  end
end
.endc
.end
