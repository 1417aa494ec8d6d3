* bias design bench
.include header.spice
.include cells/bias.sp

.param tedge=40p ten=200n

* SUPPLY AND ENABLE
Vsup vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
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
tran 1n 3u 0 1n

* FINAL VALUES
meas tran i_cp avg i(vm_cp) from=2.8u to=3u
meas tran i_vco avg i(vm_vco) from=2.8u to=3u
meas tran i_cml avg i(vm_cml) from=2.8u to=3u
meas tran i_buf avg i(vm_buf) from=2.8u to=3u
meas tran i_mon avg i(vm_mon) from=2.8u to=3u
meas tran vmid_final avg v(vmid) from=2.8u to=3u
meas tran vref_lo_final avg v(vref_lo) from=2.8u to=3u
meas tran vref_hi_final avg v(vref_hi) from=2.8u to=3u
meas tran i_supply avg i(vsup) from=2.8u to=3u
meas tran v_supply avg v(vdd) from=2.8u to=3u
meas tran i_inject avg @n.xdut.xmsu.nsg13_lv_pmos[ids] from=2.8u to=3u
meas tran inject_peak max @n.xdut.xmsu.nsg13_lv_pmos[ids] from=100n to=1u
meas tran i_detect avg @n.xdut.xmsp.nsg13_lv_pmos[ids] from=2.8u to=3u
meas tran v_pin_min min v(d_buf) from=2.8u to=3u
meas tran v_pin_max max v(d_cp) from=2.8u to=3u

* DISABLED STATE AND NODE EXCURSIONS
meas tran off_cp max i(vm_cp) from=50n to=190n
meas tran off_vco max i(vm_vco) from=50n to=190n
meas tran off_cml max i(vm_cml) from=50n to=190n
meas tran off_buf max i(vm_buf) from=50n to=190n
meas tran off_mon max i(vm_mon) from=50n to=190n
meas tran off_supply min i(vsup) from=50n to=190n
let node_max = 0
let node_min = 0
foreach node xdut.sense xdut.senseb xdut.startsrc xdut.gate2 xdut.pgate xdut.vgs xdut.amp_out xdut.zero xdut.pdrive xdut.tail xdut.mirror xdut.feedback xdut.enb vref_hi vmid vref_lo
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
let t_en = 200n + 20p
let settle = 0
let error_cp = abs(i(vm_cp) - i_cp)/(0.01*i_cp)
let error_vco = abs(i(vm_vco) - i_vco)/(0.01*i_vco)
let error_cml = abs(i(vm_cml) - i_cml)/(0.01*i_cml)
let error_buf = abs(i(vm_buf) - i_buf)/(0.01*i_buf)
let error_mon = abs(i(vm_mon) - i_mon)/(0.01*i_mon)
let error_mid = abs(v(vmid) - vmid_final)/3m
let error_lo = abs(v(vref_lo) - vref_lo_final)/3m
let error_hi = abs(v(vref_hi) - vref_hi_final)/3m
foreach name error_cp error_vco error_cml error_buf error_mon error_mid error_lo error_hi
  let t_exit = -1
  meas tran t_exit when $name=1 cross=last
  if t_exit < 0
    echo "settling: no band exit found for $name"
    let settle = 1
  end
  if t_exit > settle
    let settle = t_exit
  end
end

wrdata bias_wave.txt v(vref_hi) v(vmid) v(vref_lo) i(vm_cp) v(xdut.amp_out) v(xdut.pgate) v(xdut.gate2) v(xdut.sense) v(xdut.vgs)

* FIGURES
let i_cp_ua = i_cp*1e6
let i_vco_ua = i_vco*1e6
let i_cml_ua = i_cml*1e6
let i_buf_ua = i_buf*1e6
let i_mon_ua = i_mon*1e6
let t_settle_ns = (settle - t_en)*1e9
let p_core_mw = (-i_supply - i_cp - i_vco - i_cml - i_buf - i_mon)*v_supply*1e3
let i_start_na = (abs(i_inject) + abs(i_detect))*1e9
echo "i_cp_ua = $&i_cp_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "i_cml_ua = $&i_cml_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_mon_ua = $&i_mon_ua"
echo "vmid_v = $&vmid_final"
echo "vref_lo_v = $&vref_lo_final"
echo "vref_hi_v = $&vref_hi_final"
echo "t_settle_ns = $&t_settle_ns"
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
.endc
.end
