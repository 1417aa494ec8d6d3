* vtune_mon static trip points from slow ramps
.include header.spice
.include cells/vtune_mon.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib vdd ib_mon 20u
.param ref_lo=0.3 ref_hi=0.9
Vlo vref_lo 0 {ref_lo}
Vhi vref_hi 0 {ref_hi}

* SLOW RAMPS
* 10 mV/us across each threshold, 50 times slower than the main bench, so the decision
* delay adds well under 0.1 mV.
Vin src 0 pwl(0 {ref_lo-0.05} 0.5u {ref_lo-0.05} 10.5u {ref_lo+0.05} 20.5u {ref_lo-0.05}
+ 21u {ref_hi-0.05} 21.5u {ref_hi-0.05} 31.5u {ref_hi+0.05} 41.5u {ref_hi-0.05})
Rin src vtune 1k

* DEVICE UNDER TEST
Xmon vdd 0 vtune ib_mon vref_lo vref_hi vt_lo vt_hi vtune_mon

* LOGIC LOADS
Clo vt_lo 0 5f
Chi vt_hi 0 5f

.control
option method=trap

* Nominal references, then both moved 30 mV toward the middle of the range, where
* the tails have the least headroom.
foreach case 1 2
  set label = nominal
  if $case = 2
    set label = inner
    alterparam ref_lo = 0.33
    alterparam ref_hi = 0.87
    reset
  end
  tran 2n 41.5u

  let half = 0.5*v(vdd)
  let dlo = v(vt_lo) - half
  let dhi = v(vt_hi) - half
  let t_lo_rise = -1
  let t_lo_fall = -1
  let t_hi_rise = -1
  let t_hi_fall = -1
  meas tran t_lo_rise when dlo=0 fall=1 from=0.5u to=10.5u
  meas tran t_lo_fall when dlo=0 rise=1 from=10.5u to=20.5u
  meas tran t_hi_rise when dhi=0 rise=1 from=21.5u to=31.5u
  meas tran t_hi_fall when dhi=0 fall=1 from=31.5u to=41.5u
  if t_lo_rise < 0 | t_lo_fall < 0 | t_hi_rise < 0 | t_hi_fall < 0
    echo "error: an output did not switch ($label references)"
    quit 1
  end
  meas tran lo_rise find v(vtune) at=t_lo_rise
  meas tran lo_fall find v(vtune) at=t_lo_fall
  meas tran hi_rise find v(vtune) at=t_hi_rise
  meas tran hi_fall find v(vtune) at=t_hi_fall
  let ref_lo_now = v(vref_lo)[0]
  let ref_hi_now = v(vref_hi)[0]
  let static_hyst_lo_mv = 1000*(lo_rise - lo_fall)
  let static_hyst_hi_mv = 1000*(hi_rise - hi_fall)
  let offset_lo_mv = 1000*(0.5*(lo_rise + lo_fall) - ref_lo_now)
  let offset_hi_mv = 1000*(0.5*(hi_rise + hi_fall) - ref_hi_now)
  echo "static_hyst_lo_mv_$label = $&static_hyst_lo_mv"
  echo "static_hyst_hi_mv_$label = $&static_hyst_hi_mv"
  echo "offset_lo_mv_$label = $&offset_lo_mv"
  echo "offset_hi_mv_$label = $&offset_hi_mv"
end
.endc
.end
