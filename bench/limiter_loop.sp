* limiter loop bench

* The limiter's loop closes inside the cell, so the loop gain is taken from the
* output impedance. T = Zopen/Zclosed - 1, where Zopen is the bench's own
* capacitance and chain resistance on VOUT.

.param ishunt=5m rchain=300 cstore=10p cdecap=20p
.param ichain={ishunt + 0.35u + 1.8/rchain}
ichain 0 vout dc {ichain}
rchain vout 0 {rchain}
cstore vout 0 {cstore}
cdecap vout 0 {cdecap}
iprobe 0 vout dc 0 ac 1
vdis dis 0 0

xref vout vref nbias dis refok 0 vref
xlim vout vref nbias dis refok 0 limiter

.control
set num_threads=1
set pm_min = 1000
set fc_at = 0
set case_at = 0
set case = 0
foreach current 10n 1u 100u 5m
  foreach chain 300 1e12
    foreach store 10p 1n
      foreach decap 20p 80p
        let case = $case + 1
        set case = "$&case"
        alterparam ishunt=$current
        alterparam rchain=$chain
        alterparam cstore=$store
        alterparam cdecap=$decap
        reset
        op
        echo case $case: VOUT $&v(vout) V at shunt $current
        ac dec 20 1 10g
        let ctotal = $store + $decap
        let zopen = 1/(j(2*pi*frequency*ctotal) + 1/$chain)
        let loop = zopen/v(vout) - 1
        let gain = mag(loop)
        let phase = 180/pi*cph(loop)
        meas ac gain_max max gain
        if gain_max < 1
          echo case $case: shunt $current, chain $chain ohm, store $store, decap $decap: loop gain below 1, no crossover
        else
          meas ac fc when gain=1 fall=last
          meas ac phase_c find phase at=fc
          let pm = 180 + phase_c
          echo case $case: shunt $current, chain $chain ohm, store $store, decap $decap: fc $&fc Hz, pm $&pm deg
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
