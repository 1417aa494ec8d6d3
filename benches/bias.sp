* bias design bench
.include header.spice
.include cells/bias.sp
.include cells/vtune_mon.sp

.param tedge=40p ten=200n toff=6.2u ton=6.7u
.param hold=1
.param rfilter=18k cfilter_side=63.2u

* SUPPLY AND ENABLE
* ac 0 lets the supply serve as the noise analysis's input
Vsup vdd 0 dc {vdd} ac 0
Ven en_drive 0 dc {vdd} pwl(0 0 {ten} 0 {ten+tedge} {vdd} {toff} {vdd} {toff+tedge} 0 {ton} 0 {ton+tedge} {vdd})
Ren en_drive en 100
* the control section reads the timing from these nodes
Vten t_en_param 0 {ten + 0.5*tedge}
Vton t_on_param 0 {ton + 0.5*tedge}

* PUMP CURRENT CODE
* code 1 until 3 us, then codes 0, 2 and 3 for 1 us each, then code 1 again
Vicp0 icp0_drive 0 dc {vdd} pwl(0 {vdd} 3u {vdd} {3u+tedge} 0 5u 0 {5u+tedge} {vdd})
Ricp0 icp0_drive icp0 1k
Vicp1 icp1_drive 0 dc 0 pwl(0 0 4u 0 {4u+tedge} {vdd} 6u {vdd} {6u+tedge} 0)
Ricp1 icp1_drive icp1 1k

Xdut vdd 0 en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi bias

* CURRENT LOADS
* diode-connected nMOS as in the receiving blocks, ib_buf feeds two of them
Vm_cp ib_cp pin_cp 0
Vpin pin_cp d_cp 0
XL_cp d_cp d_cp 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vm_vco ib_vco d_vco 0
XL_vco d_vco d_vco 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vm_cml ib_cml d_cml 0
XL_cml d_cml d_cml 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vm_buf ib_buf d_buf 0
XL_bufi d_buf d_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_bufq d_buf d_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vm_mon ib_mon d_mon 0

* MONITOR ON THE REFERENCES
* Its vtune input sits on the filter, which the hold path ties to vmid. It has its own supply
* so that the bias power is read alone.
Vsup_mon vdd_mon 0 {vdd}
Xmon vdd_mon 0 filter d_mon vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi vtune_mon
Cvt_lo vt_lo 0 5f
Cvt_hi vt_hi 0 5f
Cva_lo va_lo 0 5f
Cva_hi va_hi 0 5f

* HOLD PATH
* The pump's hold gate ties its output to vmid, and the filter starts empty.
Vhold hold_gate 0 {hold*vdd}
Vholdb hold_gateb 0 {(1-hold)*vdd}
XTn vmid hold_gate pump_out 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTp vmid hold_gateb pump_out vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xc2 pump_out 0 cap_cmim w=14u l=14u
Xr1 pump_out filter 0 rppd w=1u l={(rfilter - 70)*1.006u/260}
Xc1a filter 0 cap_cmim w={cfilter_side} l={cfilter_side}
Xc1b filter 0 cap_cmim w={cfilter_side} l={cfilter_side}
Xc1c filter 0 cap_cmim w={cfilter_side} l={cfilter_side}
Xc1d filter 0 cap_cmim w={cfilter_side} l={cfilter_side}

* SMALL-SIGNAL PROBE
Iprobe 0 vmid dc 0 ac 1

* Plain trap (xmu = 0.5) left a slowly decaying error of up to 2% in the meter currents while
* the devices' own currents had settled. xmu = 0.4 damps it.
.option method=trap xmu=0.4
* start-up leg settled and core running, a guess for the small-signal operating points
.nodeset v(xdut.sense)={vdd} v(xdut.startsrc)={vdd} v(xdut.senseb)=0 v(xdut.vgs)=0.31 v(xdut.gate2)=0.7 v(xdut.pgate)={vdd-0.6}
+ v(xdut.buf_tail)=0.3 v(xdut.buf_a)={vdd-0.7} v(xdut.buf_o1)={vdd-0.7} v(vmid)={vdd/2} v(xdut.mid_tap)={vdd/2}

.control
save all @n.xdut.xmsu.nsg13_lv_pmos[ids] @n.xdut.xmsp.nsg13_lv_pmos[ids]
tran 1n 8u 0 1n
let t_en = v(t_en_param)[0]
let t_on = v(t_on_param)[0]

* FINAL VALUES
foreach name i_cp i_vco i_cml i_buf i_mon vmid_final vref_lo_final vref_hi_final vacc_lo_final vacc_hi_final
  let $name = 0
end
meas tran i_cp avg i(vm_cp) from=2.8u to=3u
meas tran i_vco avg i(vm_vco) from=2.8u to=3u
meas tran i_cml avg i(vm_cml) from=2.8u to=3u
meas tran i_buf avg i(vm_buf) from=2.8u to=3u
meas tran i_mon avg i(vm_mon) from=2.8u to=3u
meas tran vmid_final avg v(vmid) from=5.8u to=6u
meas tran vref_lo_final avg v(vref_lo) from=2.8u to=3u
meas tran vref_hi_final avg v(vref_hi) from=2.8u to=3u
meas tran vacc_lo_final avg v(vacc_lo) from=2.8u to=3u
meas tran vacc_hi_final avg v(vacc_hi) from=2.8u to=3u
meas tran i_cp0 avg i(vm_cp) from=3.8u to=4u
meas tran i_cp2 avg i(vm_cp) from=4.8u to=5u
meas tran i_cp3 avg i(vm_cp) from=5.8u to=6u
meas tran i_supply avg i(vsup) from=2.8u to=3u
meas tran v_supply avg v(vdd) from=2.8u to=3u
meas tran i_inject avg @n.xdut.xmsu.nsg13_lv_pmos[ids] from=2.8u to=3u
meas tran inject_peak max @n.xdut.xmsu.nsg13_lv_pmos[ids] from=100n to=1u
meas tran i_detect avg @n.xdut.xmsp.nsg13_lv_pmos[ids] from=2.8u to=3u
meas tran v_pin_min min v(d_buf) from=2.8u to=3u
meas tran v_pin_max max v(d_cp) from=2.8u to=3u
if i_cp = 0 | vmid_final = 0 | vacc_hi_final = 0
  echo "error: a final value was not measured"
  quit 1
end

* DISABLED STATE AND NODE EXCURSIONS
meas tran off_cp max i(vm_cp) from=50n to=190n
meas tran off_vco max i(vm_vco) from=50n to=190n
meas tran off_cml max i(vm_cml) from=50n to=190n
meas tran off_buf max i(vm_buf) from=50n to=190n
meas tran off_mon max i(vm_mon) from=50n to=190n
meas tran off_supply min i(vsup) from=50n to=190n
let node_max = 0
let node_min = 0
foreach node xdut.sense xdut.senseb xdut.startsrc xdut.gate2 xdut.pgate xdut.vgs xdut.enb xdut.icp0b xdut.icp1b xdut.buf_tail xdut.buf_a xdut.buf_o1 xdut.mid_tap xdut.nb xdut.pptat xdut.psum xdut.rs2 xdut.string_top vref_hi vacc_hi vmid vacc_lo vref_lo ib_cp
  let peak = -1
  let dip = 1
  meas tran peak max v($node)
  meas tran dip min v($node)
  if peak < 0
    echo "excursion: no data for $node"
  end
  if peak > node_max
    let node_max = peak
  end
  if dip < node_min
    let node_min = dip
  end
end

* SETTLING
* Each output's last exit from its band (1% of the current, 3 mV of a voltage) after en rises.
let settle = 0
let error_cp = abs(i(vm_cp) - i_cp)/(0.01*i_cp)
let error_vco = abs(i(vm_vco) - i_vco)/(0.01*i_vco)
let error_cml = abs(i(vm_cml) - i_cml)/(0.01*i_cml)
let error_buf = abs(i(vm_buf) - i_buf)/(0.01*i_buf)
let error_mon = abs(i(vm_mon) - i_mon)/(0.01*i_mon)
let error_mid = abs(v(vmid) - vmid_final)/3m
let error_lo = abs(v(vref_lo) - vref_lo_final)/3m
let error_hi = abs(v(vref_hi) - vref_hi_final)/3m
let error_alo = abs(v(vacc_lo) - vacc_lo_final)/3m
let error_ahi = abs(v(vacc_hi) - vacc_hi_final)/3m
foreach name error_cp error_vco error_cml error_buf error_mon error_mid error_lo error_hi error_alo error_ahi
  let t_exit = -1
  meas tran t_exit when $name=1 cross=last from=0 to=2.9u
  if t_exit < 0
    echo "settling: no band exit found for $name"
    let settle = 1
  end
  if t_exit > settle
    let settle = t_exit
  end
end

* FILTER IN HOLD
let error_filter = abs(v(filter) - vmid_final)/3m
let t_filter = -1
meas tran t_filter when error_filter=1 cross=last from=0 to=5.9u
meas tran vmid_dip min v(vmid) from=1u to=3u

* RESTART
let t_restart = -1
meas tran t_restart when error_vco=1 cross=last from=$&t_on to=8u

* FIGURES
let i_cp_ua = i_cp*1e6
let i_vco_ua = i_vco*1e6
let i_cml_ua = i_cml*1e6
let i_buf_ua = i_buf*1e6
let i_mon_ua = i_mon*1e6
let i_cp_code0_ua = i_cp0*1e6
let i_cp_code2_ua = i_cp2*1e6
let i_cp_code3_ua = i_cp3*1e6
let vmid_share = vmid_final/v_supply
let vref_lo_share = vref_lo_final/v_supply
let vref_hi_share = vref_hi_final/v_supply
let vacc_lo_share = vacc_lo_final/v_supply
let vacc_hi_share = vacc_hi_final/v_supply
let t_settle_ns = (settle - t_en)*1e9
let t_filter_ns = (t_filter - t_en)*1e9
let t_restart_ns = (t_restart - t_on)*1e9
let p_total_mw = -i_supply*v_supply*1e3
let p_core_mw = (-i_supply - i_cp - i_vco - i_cml - i_buf - i_mon)*v_supply*1e3
let i_start_na = (abs(i_inject) + abs(i_detect))*1e9
echo "i_cp_ua = $&i_cp_ua"
echo "i_cp_code0_ua = $&i_cp_code0_ua"
echo "i_cp_code2_ua = $&i_cp_code2_ua"
echo "i_cp_code3_ua = $&i_cp_code3_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "i_cml_ua = $&i_cml_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_mon_ua = $&i_mon_ua"
echo "vmid_v = $&vmid_final"
echo "vref_lo_v = $&vref_lo_final"
echo "vref_hi_v = $&vref_hi_final"
echo "vacc_lo_v = $&vacc_lo_final"
echo "vacc_hi_v = $&vacc_hi_final"
echo "vmid_share = $&vmid_share"
echo "vref_lo_share = $&vref_lo_share"
echo "vref_hi_share = $&vref_hi_share"
echo "vacc_lo_share = $&vacc_lo_share"
echo "vacc_hi_share = $&vacc_hi_share"
echo "t_settle_ns = $&t_settle_ns"
echo "t_filter_ns = $&t_filter_ns"
echo "vmid_dip_v = $&vmid_dip"
echo "t_restart_ns = $&t_restart_ns"
echo "p_total_mw = $&p_total_mw"
echo "p_core_mw = $&p_core_mw"
echo "i_start_na = $&i_start_na"
let i_start_peak_ua = inject_peak*1e6
echo "i_start_peak_ua = $&i_start_peak_ua"
echo "v_pin_min_v = $&v_pin_min"
echo "v_pin_max_v = $&v_pin_max"
let i_off_na = max(max(max(off_cp, off_vco), max(off_cml, off_buf)), off_mon)*1e9
let i_supply_off_na = -off_supply*1e9
echo "i_off_na = $&i_off_na"
echo "i_supply_off_na = $&i_supply_off_na"
echo "v_node_max_v = $&node_max"
echo "v_node_min_v = $&node_min"

* SMALL-SIGNAL FIGURES
* vmid as the varactor sees it in test hold, with the hold path closed
op
let vmid_op = v(vmid)
let i_cp_op_ua = -i(vm_cp)*1e6
if vmid_op < 0.4*v(vdd)
  echo "error: operating point without the core running"
  quit 1
end
ac dec 20 10k 100meg
meas ac z_vmid_1m find vm(vmid) at=1meg
meas ac z_vmid_dc find vm(vmid) at=10k
meas ac z_vmid_max max vm(vmid)
echo "z_vmid_dc_ohm = $&z_vmid_dc"
echo "z_vmid_1m_ohm = $&z_vmid_1m"
echo "z_vmid_max_ohm = $&z_vmid_max"
noise v(vmid) vsup dec 20 10k 100meg
setplot noise1
let vn_1m = 0
let k = 0
while k < length(frequency)
  if real(frequency[k]) >= 1e6
    let vn_1m = onoise_spectrum[k]
    break
  end
  let k = k + 1
end
if vn_1m = 0
  echo "error: no noise figure at 1 MHz"
  quit 1
end
let vn_vmid_1m_nv = vn_1m*1e9
echo "vn_vmid_1m_nv = $&vn_vmid_1m_nv"

* PIN COMPLIANCE
* ib_cp against its pin voltage, over the range that the receiving blocks use
dc vpin -0.3 0.45 0.01
let pin = v(pin_cp)
let i_out = i(vm_cp)
meas dc i_pin_lo find i_out when pin=0.4
meas dc i_pin_hi find i_out when pin=0.75
let cp_pin_drop_pct = 100*(i_pin_lo - i_pin_hi)/i_pin_lo
echo "cp_pin_drop_pct = $&cp_pin_drop_pct"
.endc
.end
