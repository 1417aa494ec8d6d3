* vtune_mon fed by the bias cell, looking for chatter
.include header.spice
.include cells/bias.sp
.include cells/vtune_mon.sp

.param tedge=40p

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 100n 0 {100n+tedge} {vdd})
Ren en_drive en 100

* BIAS CELL
* Unused current outputs go into diode loads as in the bias bench. vmid carries 1 pF.
Xbias vdd 0 en ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi bias
XL_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_bufi ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_bufq ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cmid vmid 0 1p

* VTUNE RAMP
* Held for 2 us while the bias cell starts, then 0.1 to 1.1 V and back, 2 us each way.
Vin src 0 pwl(0 0.1 2u 0.1 4u 1.1 6u 0.1 7u 0.1)
Rin src vtune 1k

* DEVICE UNDER TEST
Xmon vdd 0 vtune ib_mon vref_lo vref_hi vt_lo vt_hi vtune_mon
Clo vt_lo 0 5f
Chi vt_hi 0 5f

.control
option method=trap
tran 0.2n 7u

* Every output must switch exactly once each way after the bias has settled.
let half = 0.5*v(vdd)
let dlo = v(vt_lo) - half
let dhi = v(vt_hi) - half
let edges_lo = 0
let edges_hi = 0
foreach n 1 2 3 4
  let t_edge = -1
  meas tran t_edge when dlo=0 cross=$n from=2u
  if t_edge > 0
    let edges_lo = edges_lo + 1
  end
  let t_edge = -1
  meas tran t_edge when dhi=0 cross=$n from=2u
  if t_edge > 0
    let edges_hi = edges_hi + 1
  end
end
let t_lo_rise = -1
let t_lo_fall = -1
let t_hi_rise = -1
let t_hi_fall = -1
meas tran t_lo_rise when dlo=0 fall=1 from=2u to=4u
meas tran t_hi_rise when dhi=0 rise=1 from=2u to=4u
meas tran t_hi_fall when dhi=0 fall=1 from=4u to=6u
meas tran t_lo_fall when dlo=0 rise=1 from=4u to=6u
if t_lo_rise < 0 | t_lo_fall < 0 | t_hi_rise < 0 | t_hi_fall < 0
  echo "error: an output did not switch"
  quit 1
end
meas tran bias_trip_lo_rise_v find v(vtune) at=t_lo_rise
meas tran bias_trip_lo_fall_v find v(vtune) at=t_lo_fall
meas tran bias_trip_hi_rise_v find v(vtune) at=t_hi_rise
meas tran bias_trip_hi_fall_v find v(vtune) at=t_hi_fall
meas tran vref_lo_v avg v(vref_lo) from=2u to=6u
meas tran vref_hi_v avg v(vref_hi) from=2u to=6u
meas tran vref_lo_pp pp v(vref_lo) from=2u to=6u
meas tran vref_hi_pp pp v(vref_hi) from=2u to=6u
let vref_lo_pp_mv = 1000*vref_lo_pp
let vref_hi_pp_mv = 1000*vref_hi_pp
echo "edges_lo = $&edges_lo"
echo "edges_hi = $&edges_hi"
echo "vref_lo_pp_mv = $&vref_lo_pp_mv"
echo "vref_hi_pp_mv = $&vref_hi_pp_mv"
.endc
.end
