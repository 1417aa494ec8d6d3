* bias start-up with the pump's hold path and the loop filter on vmid
.include header.spice
.include cells/bias.sp
.include cells/lpf.sp

.param tedge=40p ten=200n

Vsup vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Ren en_drive en 100
Xdut vdd 0 en ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi bias

* LOADS
XL_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_bufi ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_bufq ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_mon ib_mon ib_mon 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Clo vref_lo 0 20f
Chi vref_hi 0 20f

* HOLD PATH
* transmission gate held on, the filter starts empty
Cwire vmid 0 1p
XTn vmid vdd pump_out 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTp vmid 0 pump_out vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xfilter vdd 0 pump_out vtune lpf
Cvaractor vtune 0 100f

.option method=trap

.control
tran 2n 6u 0 2n
meas tran vtune_final avg v(vtune) from=5.8u to=6u
meas tran vmid_final avg v(vmid) from=5.8u to=6u
meas tran vref_hi_final avg v(vref_hi) from=5.8u to=6u
meas tran vref_hi_peak max v(vref_hi) from=200n to=6u
let error_tune = abs(v(vtune) - vtune_final)/3m
let t_exit = -1
meas tran t_exit when error_tune=1 cross=last
if t_exit < 0
  echo "settling: no band exit found for vtune"
end
let t_vtune_ns = (t_exit - 200.02e-9)*1e9
echo "vtune_final_v = $&vtune_final"
echo "vmid_hold_v = $&vmid_final"
echo "vref_hi_hold_v = $&vref_hi_final"
echo "vref_hi_peak_v = $&vref_hi_peak"
echo "t_vtune_settle_ns = $&t_vtune_ns"
wrdata hold_wave.txt v(vref_hi) v(vmid) v(vref_lo) v(vtune) v(xdut.amp_out) v(pump_out)
.endc
.end
