* vref bench

.param vlev=1.0
vsup src 0 pwl(0 0 10n {vlev})
rsup src vout 1k
vdis dis 0 0

* input load of the detector and limiter, with wiring
cload vref 0 100f

xref vout vref nbias dis refok 0 vref

.control
set num_threads=1
save vref i(vsup)

* start-up from zero with VOUT stepped to 1 V
tran 20n 100u
meas tran vstart find v(vref) at=99u
let settle = abs(v(vref)/vstart - 1)
meas tran t_last when settle=0.01 cross=last
let t_start_us = t_last*1e6
print t_start_us
meas tran idraw avg i(vsup) from=90u to=99u
set imax = "$&idraw"

* sweep VOUT at the corner's own temperature, then at 0 and 70 C
set vmin = 10
set vmax = -10
  foreach level 1.2 0.85 1.9
    alterparam vlev=$level
    reset
    tran 20n 100u
    meas tran vlevel find v(vref) at=99u
    meas tran idraw avg i(vsup) from=90u to=99u
    echo vref at $level V, corner temperature: $&vlevel
    if vlevel < $vmin
      set vmin = "$&vlevel"
    end
    if vlevel > $vmax
      set vmax = "$&vlevel"
    end
    if idraw < $imax
      set imax = "$&idraw"
    end
    if $level eq 1.2
      set vnom = "$&vlevel"
    end
  end

  foreach level 0.85 1.9
    alterparam vlev=$level
    reset
    option temp=0
    tran 20n 100u
    meas tran vlevel find v(vref) at=99u
    meas tran idraw avg i(vsup) from=90u to=99u
    echo vref at $level V, 0 C: $&vlevel
    if vlevel < $vmin
      set vmin = "$&vlevel"
    end
    if vlevel > $vmax
      set vmax = "$&vlevel"
    end
    if idraw < $imax
      set imax = "$&idraw"
    end
  end

  foreach level 0.85 1.9
    alterparam vlev=$level
    reset
    option temp=70
    tran 20n 100u
    meas tran vlevel find v(vref) at=99u
    meas tran idraw avg i(vsup) from=90u to=99u
    echo vref at $level V, 70 C: $&vlevel
    if vlevel < $vmin
      set vmin = "$&vlevel"
    end
    if vlevel > $vmax
      set vmax = "$&vlevel"
    end
    if idraw < $imax
      set imax = "$&idraw"
    end
  end

let vref_v = $vnom
let vref_spread_pct = 100*($vmax - $vmin)/$vnom
let i_vref_ua = -1e6*$imax
print vref_v
print vref_spread_pct
print i_vref_ua
.endc
.end
