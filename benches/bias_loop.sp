* bias string loop: load step on vmid and supply rejection
.include header.spice
.include cells/bias.sp

Vsup vdd 0 dc {vdd} ac 1
Ven en_drive 0 {vdd}
Ren en_drive en 100
Xdut vdd 0 en ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi bias

* LOADS
Vm_cp ib_cp d_cp 0
XL_cp d_cp d_cp 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_bufi ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_bufq ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_mon ib_mon ib_mon 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cmid vmid 0 1p
Clo vref_lo 0 20f
Chi vref_hi 0 20f

* 1 uA pulled out of vmid for 2 us, with 10 ns edges
Istep vmid 0 dc 0 pulse(0 1u 1u 10n 10n 2u 10u)

.option method=trap

.control
op
ac dec 10 1k 100meg
let psrr_hi = abs(v(vref_hi))
let psrr_cp = abs(i(vm_cp))
meas ac hi_1k find psrr_hi at=1k
meas ac hi_1meg find psrr_hi at=1meg
meas ac cp_1k find psrr_cp at=1k
let psrr_hi_1k_db = 20*log10(hi_1k)
let psrr_hi_1meg_db = 20*log10(hi_1meg)
let i_cp_per_v_ua = cp_1k*1e6
echo "psrr_hi_1k_db = $&psrr_hi_1k_db"
echo "psrr_hi_1meg_db = $&psrr_hi_1meg_db"
echo "i_cp_supply_ua_per_v = $&i_cp_per_v_ua"

tran 1n 4u 0 1n
meas tran mid_before avg v(vmid) from=0.8u to=1u
meas tran mid_loaded avg v(vmid) from=2.8u to=3u
meas tran mid_dip min v(vmid) from=1u to=3u
let step_mv = (mid_before - mid_loaded)*1e3
let dip_mv = (mid_before - mid_dip)*1e3
let r_out_kohm = (mid_before - mid_loaded)/1u/1e3
let error_mid = abs(v(vmid) - mid_loaded)/0.1m
let t_exit = -1
meas tran t_exit when error_mid=1 cross=last from=1u to=3u
if t_exit < 0
  echo "step: no band exit found"
end
let t_step_ns = (t_exit - 1u)*1e9
echo "vmid_step_mv = $&step_mv"
echo "vmid_step_dip_mv = $&dip_mv"
echo "vmid_r_out_kohm = $&r_out_kohm"
echo "vmid_step_settle_ns = $&t_step_ns"
wrdata step_wave.txt v(vmid) v(vref_lo) v(vref_hi)
.endc
.end
