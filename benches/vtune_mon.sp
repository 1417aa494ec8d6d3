* vtune_mon design bench
.include header.spice
.include cells/bias.sp
.include cells/vtune_mon.sp

* The ramp runs at slope (V/s) for span either side of each threshold and at 1 mV/ns between
* them. The thresholds are the bias cell's shares of vdd, so accept must match the cell's own.
.param slope=1e4 span=30m fast=1e6 tstart=1u accept=0.15
.param v1={0.25*vdd} v2={(0.5-accept)*vdd} v3={(0.5+accept)*vdd} v4={0.75*vdd}
.param tslow={2*span/slope}
.param t1a={tstart + (v1 - span - 0.1)/fast} t1b={t1a + tslow}
.param t2a={t1b + (v2 - v1 - 2*span)/fast} t2b={t2a + tslow}
.param t3a={t2b + (v3 - v2 - 2*span)/fast} t3b={t3a + tslow}
.param t4a={t3b + (v4 - v3 - 2*span)/fast} t4b={t4a + tslow}
.param ttop={t4b + (1.1 - v4 - span)/fast} tdown={ttop + 100n}
.param t5a={tdown + (1.1 - v4 - span)/fast} t5b={t5a + tslow}
.param t6a={t5b + (v4 - v3 - 2*span)/fast} t6b={t6a + tslow}
.param t7a={t6b + (v3 - v2 - 2*span)/fast} t7b={t7a + tslow}
.param t8a={t7b + (v2 - v1 - 2*span)/fast} t8b={t8a + tslow}
.param tend={t8b + (v1 - span - 0.1)/fast + 100n}

* SUPPLIES AND BIAS CELL
Vsup vdd 0 {vdd}
Vsup_mon vdd_mon 0 {vdd}
Ven en_drive 0 dc {vdd} pwl(0 0 100n 0 140n {vdd})
Ren en_drive en 100
Xbias vdd 0 en vdd 0 ib_cp ib_vco ib_cml ib_buf ib_mon vmid ref_lo ref_hi ref_alo ref_ahi bias
Vm_ib ib_mon ib_mon_in 0
Vm_lo ref_lo vref_lo 0
Vm_hi ref_hi vref_hi 0
Vm_alo ref_alo vacc_lo 0
Vm_ahi ref_ahi vacc_hi 0
XL_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cmid vmid 0 1p

* VTUNE RAMP
* the ac source gives the input capacitance at the dc levels set in the control section
Vin src 0 dc 0.6 ac 1 pwl(0 0.1 {tstart} 0.1 {t1a} {v1-span} {t1b} {v1+span} {t2a} {v2-span} {t2b} {v2+span}
+ {t3a} {v3-span} {t3b} {v3+span} {t4a} {v4-span} {t4b} {v4+span} {ttop} 1.1 {tdown} 1.1
+ {t5a} {v4+span} {t5b} {v4-span} {t6a} {v3+span} {t6b} {v3-span} {t7a} {v2+span} {t7b} {v2-span}
+ {t8a} {v1+span} {t8b} {v1-span} {tend} 0.1)
Rin src vtune_src 1k
Vm_tune vtune_src vtune 0

* DEVICE UNDER TEST
Xmon vdd_mon 0 vtune ib_mon_in vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi vtune_mon

* LOGIC LOADS
Cvt_lo vt_lo 0 5f
Cvt_hi vt_hi 0 5f
Cva_lo va_lo 0 5f
Cva_hi va_hi 0 5f

* the control section reads the timing from these nodes
Vt_end t_end_param 0 {tend}
Vt_top t_top_param 0 {ttop}
Vt_start t_start_param 0 {tstart}

.option method=trap
.nodeset v(xbias.sense)={vdd} v(xbias.startsrc)={vdd} v(xbias.senseb)=0 v(xbias.vgs)=0.31 v(xbias.gate2)=0.7
+ v(xbias.pgate)={vdd-0.6} v(xbias.buf_tail)=0.3 v(xbias.buf_a)={vdd-0.7} v(xbias.buf_o1)={vdd-0.7} v(vmid)={vdd/2}

.control
save all

* INPUT CAPACITANCE
* Largest over a sweep of vtune, from the source current at 1 MHz. Every comparator input is on
* vtune, so this is the sum of the four.
op
let vdd_level = v(vdd)
setplot const
let vdd_level = op1.vdd_level
let cin_max = 0
foreach share 0.1 0.2 0.24 0.25 0.26 0.34 0.35 0.36 0.5 0.64 0.65 0.66 0.74 0.75 0.76 0.9
  let level = $share*const.vdd_level
  alter vin dc = $&level
  ac lin 1 1meg 1meg
  let cin = abs(imag(i(vin)))/(2*pi*1e6)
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
if cin_max = 0
  echo "error: no input capacitance measured"
  quit 1
end
let cin_ff = 1e15*cin_max

tran 2n 100u 0 2n
let t_end = v(t_end_param)[0]
let t_top = v(t_top_param)[0]
let t_begin = v(t_start_param)[0]
if t_end > 100u
  echo "error: the ramp is longer than the transient"
  quit 1
end

* TRIP POINTS
* Output crossings of vdd/2 on the way up and down. vt_lo and va_lo fall as vtune rises.
let half = 0.5*v(vdd)
let d_lo = v(vt_lo) - half
let t_lo_up = -1
let t_lo_down = -1
let t_lo_extra = -1
meas tran t_lo_up when d_lo=0 cross=1 from=$&t_begin to=$&t_top
meas tran t_lo_down when d_lo=0 cross=1 from=$&t_top to=$&t_end
meas tran t_lo_extra when d_lo=0 cross=3 from=$&t_begin
if t_lo_up < 0 | t_lo_down < 0 | t_lo_extra > 0
  echo "error: vt_lo did not switch exactly once each way"
  quit 1
end
meas tran lo_up find v(vtune) at=t_lo_up
meas tran lo_down find v(vtune) at=t_lo_down

let d_alo = v(va_lo) - half
let t_alo_up = -1
let t_alo_down = -1
let t_alo_extra = -1
meas tran t_alo_up when d_alo=0 cross=1 from=$&t_begin to=$&t_top
meas tran t_alo_down when d_alo=0 cross=1 from=$&t_top to=$&t_end
meas tran t_alo_extra when d_alo=0 cross=3 from=$&t_begin
if t_alo_up < 0 | t_alo_down < 0 | t_alo_extra > 0
  echo "error: va_lo did not switch exactly once each way"
  quit 1
end
meas tran alo_up find v(vtune) at=t_alo_up
meas tran alo_down find v(vtune) at=t_alo_down

let d_ahi = v(va_hi) - half
let t_ahi_up = -1
let t_ahi_down = -1
let t_ahi_extra = -1
meas tran t_ahi_up when d_ahi=0 cross=1 from=$&t_begin to=$&t_top
meas tran t_ahi_down when d_ahi=0 cross=1 from=$&t_top to=$&t_end
meas tran t_ahi_extra when d_ahi=0 cross=3 from=$&t_begin
if t_ahi_up < 0 | t_ahi_down < 0 | t_ahi_extra > 0
  echo "error: va_hi did not switch exactly once each way"
  quit 1
end
meas tran ahi_up find v(vtune) at=t_ahi_up
meas tran ahi_down find v(vtune) at=t_ahi_down

let d_hi = v(vt_hi) - half
let t_hi_up = -1
let t_hi_down = -1
let t_hi_extra = -1
meas tran t_hi_up when d_hi=0 cross=1 from=$&t_begin to=$&t_top
meas tran t_hi_down when d_hi=0 cross=1 from=$&t_top to=$&t_end
meas tran t_hi_extra when d_hi=0 cross=3 from=$&t_begin
if t_hi_up < 0 | t_hi_down < 0 | t_hi_extra > 0
  echo "error: vt_hi did not switch exactly once each way"
  quit 1
end
meas tran hi_up find v(vtune) at=t_hi_up
meas tran hi_down find v(vtune) at=t_hi_down

* the references as the comparators see them at their trips
meas tran ref_lo_up find v(vref_lo) at=t_lo_up
meas tran ref_lo_down find v(vref_lo) at=t_lo_down
meas tran ref_hi_up find v(vref_hi) at=t_hi_up
meas tran ref_hi_down find v(vref_hi) at=t_hi_down
meas tran ref_alo_up find v(vacc_lo) at=t_alo_up
meas tran ref_alo_down find v(vacc_lo) at=t_alo_down
meas tran ref_ahi_up find v(vacc_hi) at=t_ahi_up
meas tran ref_ahi_down find v(vacc_hi) at=t_ahi_down

let hyst_lo_mv = 1000*(lo_up - lo_down)
let hyst_alo_mv = 1000*(alo_up - alo_down)
let hyst_ahi_mv = 1000*(ahi_up - ahi_down)
let hyst_hi_mv = 1000*(hi_up - hi_down)
let offset_lo_mv = 1000*(0.5*(lo_up + lo_down) - 0.5*(ref_lo_up + ref_lo_down))
let offset_alo_mv = 1000*(0.5*(alo_up + alo_down) - 0.5*(ref_alo_up + ref_alo_down))
let offset_ahi_mv = 1000*(0.5*(ahi_up + ahi_down) - 0.5*(ref_ahi_up + ref_ahi_down))
let offset_hi_mv = 1000*(0.5*(hi_up + hi_down) - 0.5*(ref_hi_up + ref_hi_down))
let trip_lo_share = 0.5*(lo_up + lo_down)/v(vdd)[0]
let trip_alo_share = 0.5*(alo_up + alo_down)/v(vdd)[0]
let trip_ahi_share = 0.5*(ahi_up + ahi_down)/v(vdd)[0]
let trip_hi_share = 0.5*(hi_up + hi_down)/v(vdd)[0]

* OUTPUT LEVELS
* At the bottom of the ramp vt_lo and va_lo are asserted, at the top vt_hi and va_hi.
let t_bottom = t_begin - 10n
meas tran lo_at_bottom find v(vt_lo) at=t_bottom
meas tran alo_at_bottom find v(va_lo) at=t_bottom
meas tran ahi_at_bottom find v(va_hi) at=t_bottom
meas tran hi_at_bottom find v(vt_hi) at=t_bottom
meas tran lo_at_top find v(vt_lo) at=t_top
meas tran alo_at_top find v(va_lo) at=t_top
meas tran ahi_at_top find v(va_hi) at=t_top
meas tran hi_at_top find v(vt_hi) at=t_top
let out_high_min_v = min(min(lo_at_bottom, alo_at_bottom), min(ahi_at_top, hi_at_top))
let out_low_max_v = max(max(lo_at_top, alo_at_top), max(ahi_at_bottom, hi_at_bottom))

* KICKBACK
* Charge into vtune and into each reference from 10 ns before to 30 ns after each output edge.
let kick_tune_fc = 0
let kick_ref_fc = 0
foreach edge t_lo_up t_lo_down t_alo_up t_alo_down t_ahi_up t_ahi_down t_hi_up t_hi_down
  let t_from = $edge - 10n
  let t_to = $edge + 30n
  meas tran q_tune integ i(vm_tune) from=$&t_from to=$&t_to
  let kick_tune_fc = max(kick_tune_fc, 1e15*abs(q_tune))
  foreach meter vm_lo vm_hi vm_alo vm_ahi
    meas tran q_ref integ i($meter) from=$&t_from to=$&t_to
    let kick_ref_fc = max(kick_ref_fc, 1e15*abs(q_ref))
  end
end

* POWER AND BIAS PIN
meas tran i_mon_supply avg i(vsup_mon) from=$&t_begin to=$&t_end
meas tran i_bias_in avg i(vm_ib) from=$&t_begin to=$&t_end
meas tran v_ib_mon avg v(ib_mon_in) from=$&t_begin to=$&t_end
let p_mw = 1000*v(vdd)[0]*(-i_mon_supply + i_bias_in)

echo "trip_lo_up_v = $&lo_up"
echo "trip_lo_down_v = $&lo_down"
echo "trip_alo_up_v = $&alo_up"
echo "trip_alo_down_v = $&alo_down"
echo "trip_ahi_up_v = $&ahi_up"
echo "trip_ahi_down_v = $&ahi_down"
echo "trip_hi_up_v = $&hi_up"
echo "trip_hi_down_v = $&hi_down"
echo "trip_lo_share = $&trip_lo_share"
echo "trip_alo_share = $&trip_alo_share"
echo "trip_ahi_share = $&trip_ahi_share"
echo "trip_hi_share = $&trip_hi_share"
echo "hyst_lo_mv = $&hyst_lo_mv"
echo "hyst_alo_mv = $&hyst_alo_mv"
echo "hyst_ahi_mv = $&hyst_ahi_mv"
echo "hyst_hi_mv = $&hyst_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_alo_mv = $&offset_alo_mv"
echo "offset_ahi_mv = $&offset_ahi_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "out_high_min_v = $&out_high_min_v"
echo "out_low_max_v = $&out_low_max_v"
echo "kick_tune_fc = $&kick_tune_fc"
echo "kick_ref_fc = $&kick_ref_fc"
echo "p_mw = $&p_mw"
echo "ib_mon_v = $&v_ib_mon"
let cin_out = const.cin_ff
echo "cin_ff = $&cin_out"

.endc
.end
