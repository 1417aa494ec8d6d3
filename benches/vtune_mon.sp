* vtune_mon trip points, hysteresis, input capacitance and power
.include header.spice
.include cells/vtune_mon.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib vdd ib_mon 20u
Vlo vref_lo 0 0.3
Vhi vref_hi 0 0.9

* VTUNE RAMP
* Held at 0.1 V for 1 us so that bias and outputs settle, then 0.1 to 1.1 V and back, 2 us each way.
Vin src 0 dc 0.6 ac 1 pwl(0 0.1 1u 0.1 3u 1.1 5u 0.1 6u 0.1)
Rin src vtune 1k

* DEVICE UNDER TEST
Xmon vdd 0 vtune ib_mon vref_lo vref_hi vt_lo vt_hi vtune_mon

* LOGIC LOADS
Clo vt_lo 0 5f
Chi vt_hi 0 5f

.control
option method=trap
tran 0.2n 6u

* TRIP POINTS
let half = 0.5*v(vdd)
let dlo = v(vt_lo) - half
let dhi = v(vt_hi) - half
let t_lo_rise = -1
let t_lo_fall = -1
let t_hi_rise = -1
let t_hi_fall = -1
meas tran t_lo_rise when dlo=0 fall=1 from=1.05u to=3u
meas tran t_hi_rise when dhi=0 rise=1 from=1.05u to=3u
meas tran t_hi_fall when dhi=0 fall=1 from=3u to=5u
meas tran t_lo_fall when dlo=0 rise=1 from=3u to=5u
if t_lo_rise < 0 | t_lo_fall < 0 | t_hi_rise < 0 | t_hi_fall < 0
  echo "error: an output did not switch"
  quit 1
end
meas tran lo_rise find v(vtune) at=t_lo_rise
meas tran lo_fall find v(vtune) at=t_lo_fall
meas tran hi_rise find v(vtune) at=t_hi_rise
meas tran hi_fall find v(vtune) at=t_hi_fall
let hyst_lo_mv = 1000*(lo_rise - lo_fall)
let hyst_hi_mv = 1000*(hi_rise - hi_fall)

* OUTPUT LEVELS
meas tran vt_lo_low max v(vt_lo) from=2u to=3u
meas tran vt_lo_high min v(vt_lo) from=1.05u to=1.3u
meas tran vt_hi_low max v(vt_hi) from=1.05u to=1.5u
meas tran vt_hi_high min v(vt_hi) from=2.9u to=3.1u

* OUTPUT EDGES
let lo_10 = v(vt_lo) - 0.1*v(vdd)
let lo_90 = v(vt_lo) - 0.9*v(vdd)
let t_a = -1
let t_b = -1
meas tran t_a when lo_90=0 fall=1 from=1.05u to=3u
meas tran t_b when lo_10=0 fall=1 from=1.05u to=3u
if t_a < 0 | t_b < 0
  echo "error: vt_lo fall edge not found"
  quit 1
end
let fall_lo_ps = 1e12*(t_b - t_a)

* BIAS PIN AND POWER
meas tran v_ib_mon avg v(ib_mon) from=1u to=5u
meas tran i_avg avg i(Vdd) from=1u to=5u
let p_mw = -1000*i_avg*v(vdd)[0]

echo "trip_lo_rise_v = $&lo_rise"
echo "trip_lo_fall_v = $&lo_fall"
echo "trip_hi_rise_v = $&hi_rise"
echo "trip_hi_fall_v = $&hi_fall"
echo "hyst_lo_mv = $&hyst_lo_mv"
echo "hyst_hi_mv = $&hyst_hi_mv"
echo "p_mw = $&p_mw"
echo "fall_lo_ps = $&fall_lo_ps"
echo "ib_mon_v = $&v_ib_mon"
echo "vt_lo_low_v = $&vt_lo_low"
echo "vt_lo_high_v = $&vt_lo_high"
echo "vt_hi_low_v = $&vt_hi_low"
echo "vt_hi_high_v = $&vt_hi_high"

* INPUT CAPACITANCE
* Largest over a sweep of vtune, taken from the source current at 1 MHz.
setplot const
let cin_max = 0
foreach level 0.1 0.2 0.28 0.3 0.32 0.4 0.5 0.6 0.7 0.8 0.88 0.9 0.92 1.0 1.1
  alter Vin dc = $level
  ac lin 1 1meg 1meg
  let cin = abs(imag(i(Vin)))/(2*pi*1e6)
  set acplot = $curplot
  setplot const
  let cin_now = {$acplot}.cin
  if cin_now > cin_max
    let cin_max = cin_now
  end
  setplot $acplot
  destroy
end
setplot const
let cin_ff = 1e15*cin_max
echo "cin_ff = $&cin_ff"
.endc
.end
