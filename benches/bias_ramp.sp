* bias start-up on a slow supply ramp with en following it, then en pulsed low and high again
.include header.spice
.include cells/bias.sp

.param tedge=40p ten=200n

* SUPPLY AND ENABLE
Vsup vdd 0 pwl(0 0 10u {vdd})
Ven en_drive 0 pwl(0 0 10u {vdd} 15u {vdd} {15u+tedge} 0 15.5u 0 {15.5u+tedge} {vdd})
Ren en_drive en 100

Xdut vdd 0 en ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi bias

* CURRENT LOADS
* diode-connected nMOS as in the receiving blocks, ib_buf feeds two of them
Vm_cp ib_cp d_cp 0
XL_cp d_cp d_cp 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vm_vco ib_vco d_vco 0
XL_vco d_vco d_vco 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vm_cml ib_cml d_cml 0
XL_cml d_cml d_cml 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vm_buf ib_buf d_buf 0
XL_bufi d_buf d_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_bufq d_buf d_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vm_mon ib_mon d_mon 0
XL_mon d_mon d_mon 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VOLTAGE LOADS
Cmid vmid 0 1p
Clo vref_lo 0 20f
Chi vref_hi 0 20f

.option method=trap

.control
save all @n.xdut.xmsu.nsg13_lv_pmos[ids] @n.xdut.xmsp.nsg13_lv_pmos[ids]
tran 5n 18u 0 5n
meas tran i_cp avg i(vm_cp) from=14.5u to=15u
meas tran vref_hi_final avg v(vref_hi) from=14.5u to=15u
meas tran i_inject avg @n.xdut.xmsu.nsg13_lv_pmos[ids] from=14.5u to=15u
meas tran i_detect avg @n.xdut.xmsp.nsg13_lv_pmos[ids] from=14.5u to=15u
meas tran i_cp_off max i(vm_cp) from=15.3u to=15.5u
meas tran i_cp_again avg i(vm_cp) from=17.5u to=18u
let error_cp = abs(i(vm_cp) - i_cp)/(0.01*i_cp)
let t_exit = -1
meas tran t_exit when error_cp=1 cross=last from=0 to=15u
if t_exit < 0
  echo "settling: no band exit found for ramp"
end
let t_again = -1
meas tran t_again when error_cp=1 cross=last from=15.5u to=18u
if t_again < 0
  echo "settling: no band exit found after the en pulse"
end
let i_cp_ua = i_cp*1e6
let i_start_na = (abs(i_inject) + abs(i_detect))*1e9
let t_cp_us = t_exit*1e6
let i_off_na = i_cp_off*1e9
let i_again_ua = i_cp_again*1e6
let t_again_ns = (t_again - 15.5u)*1e9
echo "ramp_i_cp_ua = $&i_cp_ua"
echo "ramp_vref_hi_v = $&vref_hi_final"
echo "ramp_i_start_na = $&i_start_na"
echo "ramp_t_cp_settled_us = $&t_cp_us"
echo "pulse_i_cp_off_na = $&i_off_na"
echo "pulse_i_cp_ua = $&i_again_ua"
echo "pulse_t_settle_ns = $&t_again_ns"
.endc
.end
