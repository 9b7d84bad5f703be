* limiter loop bench

* The limiter's loop closes inside the cell, so the loop gain is taken from the
* current that a test current on VOUT splits between the limiter and the rest of
* the node: T = I_limiter / I_rest. The rest holds the chain's resistance, the
* storage capacitor, the decoupling as built and the reference.

.param ishunt=5m rchain=300 cstore=10p refok=1
.param ichain={ishunt + 0.35u + 1.8/rchain}
ichain 0 vout dc {ichain}
rchain vout 0 {rchain}
cstore vout 0 {cstore}
iprobe 0 vout dc 0 ac 1
vdis dis 0 0
* REF_OK forced: high for the precise loop, low for the clamp
vrefok refok 0 dc {2*refok}
vsense vout vlim dc 0

xdecap vout 0 decap
xref vout vref nbias dis refok_ref 0 vref
xlim vlim vref nbias dis refok port_gate 0 limiter

.control
set num_threads=1
* operating point by a 1 ms transient from zero (optran), the state that the
* limiter powers up into. Newton's iteration with gmin and source stepping
* ended at ss_cold on points that break KCL at the settle check's lag (VREF
* 0.59 V and vlag 0.10 V across its 5 Mohm), from which a transient jumps at
* once.
optran 0 0 0 2u 1m 0
set pm_min = 1000
set fc_at = 0
set case_at = 0
set case = 0
foreach path 1 0
  foreach current 10n 1u 100u 1m 5m
    foreach chain 300 1e12
      foreach store 10p 100p 1n
        let case = $case + 1
        set case = "$&case"
        alterparam refok=$path
        alterparam ishunt=$current
        alterparam rchain=$chain
        alterparam cstore=$store
        reset
        op
        echo case $case: VOUT $&v(vout) V at shunt $current, REF_OK $path
        * no DC current flows in the lag, so a gap there marks a point not reached
        let lag_gap = abs(v(vref) - v(xlim.vlag))
        if lag_gap > 1m
          echo case $case: no operating point, VREF and vlag $&lag_gap V apart
          set pm_min = -1000
        end
        ac dec 20 1 10g
        let ilim = i(vsense)
        let loop = ilim/(1 - ilim)
        let gain = mag(loop)
        let phase = 180/pi*cph(loop)
        meas ac gain_max max gain
        if gain_max < 1
          echo case $case: shunt $current, chain $chain ohm, store $store, REF_OK $path: loop gain below 1, no crossover
        else
          meas ac fc when gain=1 fall=last
          meas ac phase_c find phase at=fc
          let pm = 180 + phase_c
          echo case $case: shunt $current, chain $chain ohm, store $store, REF_OK $path: fc $&fc Hz, pm $&pm deg
          if pm < $pm_min
            set pm_min = "$&pm"
            set fc_at = "$&fc"
            set case_at = $case
          end
        end
      end
    end
  end
end
let pm_deg = $pm_min
let pm_case = $case_at
let fc_hz = $fc_at
print pm_deg
print pm_case
print fc_hz
.endc
.end
