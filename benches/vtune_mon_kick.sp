* vtune_mon kickback into a floating vtune node
.include header.spice
.include cells/vtune_mon.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u

* FLOATING VTUNE
* Each copy sees vtune with no DC path and 1 pF to ground, so charge pushed through
* the input gates shows up as a step. The references ramp slowly across vtune so that
* each comparator toggles twice. One copy sits at the low threshold, one at the high.
Clow vlow 0 1p
Chigh vhigh 0 1p
Vlo vref_lo 0 pwl(0 0.28 1u 0.28 2u 0.32 3u 0.28)
Vhi vref_hi 0 pwl(0 0.92 1u 0.92 2u 0.88 3u 0.92)
.ic v(vlow)=0.3 v(vhigh)=0.9

* DEVICES UNDER TEST
Xlow vdd 0 vlow ib1 vref_lo vref_hi lo1 hi1 vtune_mon
Xhigh vdd 0 vhigh ib2 vref_lo vref_hi lo2 hi2 vtune_mon

* LOGIC LOADS
Clo1 lo1 0 5f
Chi1 hi1 0 5f
Clo2 lo2 0 5f
Chi2 hi2 0 5f

.control
option method=trap
tran 0.1n 3u 0 0.1n uic

* Step of vtune across each output edge, from 20 ns before to 20 ns after.
let t_lo_up = -1
let t_lo_down = -1
let t_hi_up = -1
let t_hi_down = -1
meas tran t_lo_up when v(lo1)=0.6 rise=1 from=1u
meas tran t_lo_down when v(lo1)=0.6 fall=1 from=1u
meas tran t_hi_up when v(hi2)=0.6 rise=1 from=1u
meas tran t_hi_down when v(hi2)=0.6 fall=1 from=1u
if t_lo_up < 0 | t_lo_down < 0 | t_hi_up < 0 | t_hi_down < 0
  echo "error: an output did not toggle"
  quit 1
end
let t1 = t_lo_up - 20n
let t2 = t_lo_up + 20n
let t3 = t_lo_down - 20n
let t4 = t_lo_down + 20n
let t5 = t_hi_up - 20n
let t6 = t_hi_up + 20n
let t7 = t_hi_down - 20n
let t8 = t_hi_down + 20n
meas tran v1 find v(vlow) at=t1
meas tran v2 find v(vlow) at=t2
meas tran v3 find v(vlow) at=t3
meas tran v4 find v(vlow) at=t4
meas tran v5 find v(vhigh) at=t5
meas tran v6 find v(vhigh) at=t6
meas tran v7 find v(vhigh) at=t7
meas tran v8 find v(vhigh) at=t8
let kick_lo_uv = 1e6*max(abs(v2 - v1), abs(v4 - v3))
let kick_hi_uv = 1e6*max(abs(v6 - v5), abs(v8 - v7))

* Charge drawn from each reference across the same edges. The references come from a
* resistor string, so this charge shows up there as a short glitch.
meas tran q1 integ i(Vlo) from=t1 to=t2
meas tran q2 integ i(Vlo) from=t3 to=t4
meas tran q3 integ i(Vhi) from=t5 to=t6
meas tran q4 integ i(Vhi) from=t7 to=t8
let ref_lo_fc = 1e15*max(abs(q1), abs(q2))
let ref_hi_fc = 1e15*max(abs(q3), abs(q4))
echo "kick_lo_uv = $&kick_lo_uv"
echo "kick_hi_uv = $&kick_hi_uv"
echo "ref_lo_fc = $&ref_lo_fc"
echo "ref_hi_fc = $&ref_hi_fc"
.endc
.end
