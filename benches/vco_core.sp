* vco_core: bands, Kvco, amplitude, device peaks, loop gain, start-up, supply current and pushing
.include header.spice
.include cells/bias.sp
.include cells/coil.sp
.include cells/div2_cml.sp
.include cells/vco_core.sp

* CONDITIONS
* table=1 sweeps the band codes from first_code up at vtune 0.3, 0.6 and 0.9 V, kvco=1 sweeps band
* from 0.3 to 0.9 V in 0.1 V steps, otherwise one run at band and vtune.
* The mask enables pairs first to first+pairs-1 (modulo 16).
.param band=7 vtune=0.6 pairs=10 first=0
.param freq=1 table=0 kvco=0 gain=1 startup=0 push=0
.param first_code=0 extracted=0
.param tstop=7n tfrom=3.6n tstep=2.5p push_ua=2
.csparam band={band}
.csparam vtune={vtune}
.csparam pairs={pairs}
.csparam first={first}
.csparam freq={freq}
.csparam table={table}
.csparam first_code={first_code}
.csparam extracted={extracted}
.csparam kvco={kvco}
.csparam gain={gain}
.csparam startup={startup}
.csparam push={push}
.csparam tstop={tstop}
.csparam tfrom={tfrom}
.csparam tstep={tstep}
.csparam push_ua={push_ua}

* SUPPLIES
* The core has its own source, so its current is read apart from the bias cell and the divider.
vcore vdd 0 dc {vdd}
vaux vdda 0 dc {vdd}

* BIAS CELL AND ITS OTHER LOADS
ven_bias enbs 0 dc {vdd}
ren_bias enbs en 1k
vicp0 icp0s 0 dc {vdd}
ricp0 icp0s icp0 1k
vicp1 icp1s 0 dc 0
ricp1 icp1s icp1 1k
xbias vdda 0 en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi bias
xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdmon ib_mon ib_mon 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* extra bias current for the pushing run, off otherwise
ipush vdda ib_vco dc 0

* CORE, COIL AND DIVIDER
xcore vdd 0 tank_p tank_n ct vtune b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vco_en ib_vco vco_core
xcoil vdd 0 tank_p tank_n ct coil
xdiv vdda 0 tank_p tank_n ib_cml ip in qp qn div2_cml
xwip ip 0 cparasitic c=18f
xwin in 0 cparasitic c=18f
xwqp qp 0 cparasitic c=18f
xwqn qn 0 cparasitic c=18f

* TUNING
vvt vts 0 dc {vtune} ac 0
rvt vts vtune 1k

* CODES AND MASK
* Static levels behind 1 k, as from the logic's own output stages.
vb0 b0s 0 dc {vdd*(band-2*floor(band/2))}
vb1 b1s 0 dc {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2s 0 dc {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3s 0 dc {vdd*(floor(band/8)-2*floor(band/16))}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
.param on0={(0-first+16)-16*floor((0-first+16)/16) < pairs ? vdd : 0}
.param on1={(1-first+16)-16*floor((1-first+16)/16) < pairs ? vdd : 0}
.param on2={(2-first+16)-16*floor((2-first+16)/16) < pairs ? vdd : 0}
.param on3={(3-first+16)-16*floor((3-first+16)/16) < pairs ? vdd : 0}
.param on4={(4-first+16)-16*floor((4-first+16)/16) < pairs ? vdd : 0}
.param on5={(5-first+16)-16*floor((5-first+16)/16) < pairs ? vdd : 0}
.param on6={(6-first+16)-16*floor((6-first+16)/16) < pairs ? vdd : 0}
.param on7={(7-first+16)-16*floor((7-first+16)/16) < pairs ? vdd : 0}
.param on8={(8-first+16)-16*floor((8-first+16)/16) < pairs ? vdd : 0}
.param on9={(9-first+16)-16*floor((9-first+16)/16) < pairs ? vdd : 0}
.param on10={(10-first+16)-16*floor((10-first+16)/16) < pairs ? vdd : 0}
.param on11={(11-first+16)-16*floor((11-first+16)/16) < pairs ? vdd : 0}
.param on12={(12-first+16)-16*floor((12-first+16)/16) < pairs ? vdd : 0}
.param on13={(13-first+16)-16*floor((13-first+16)/16) < pairs ? vdd : 0}
.param on14={(14-first+16)-16*floor((14-first+16)/16) < pairs ? vdd : 0}
.param on15={(15-first+16)-16*floor((15-first+16)/16) < pairs ? vdd : 0}
vm0 ms0 0 dc {on0}
vm1 ms1 0 dc {on1}
vm2 ms2 0 dc {on2}
vm3 ms3 0 dc {on3}
vm4 ms4 0 dc {on4}
vm5 ms5 0 dc {on5}
vm6 ms6 0 dc {on6}
vm7 ms7 0 dc {on7}
vm8 ms8 0 dc {on8}
vm9 ms9 0 dc {on9}
vm10 ms10 0 dc {on10}
vm11 ms11 0 dc {on11}
vm12 ms12 0 dc {on12}
vm13 ms13 0 dc {on13}
vm14 ms14 0 dc {on14}
vm15 ms15 0 dc {on15}
rm0 ms0 m0 1k
rm1 ms1 m1 1k
rm2 ms2 m2 1k
rm3 ms3 m3 1k
rm4 ms4 m4 1k
rm5 ms5 m5 1k
rm6 ms6 m6 1k
rm7 ms7 m7 1k
rm8 ms8 m8 1k
rm9 ms9 m9 1k
rm10 ms10 m10 1k
rm11 ms11 m11 1k
rm12 ms12 m12 1k
rm13 ms13 m13 1k
rm14 ms14 m14 1k
rm15 ms15 m15 1k

* ENABLE
* High for the frequency runs. The start-up run switches it to a 40 ps edge at 1 ns behind 100 ohm.
ven vens 0 dc {vdd} pulse({vdd} {vdd} 0 40p 40p 1 2)
ren vens vco_en 100

* PROBES
* The hold path ties ct to the running core's own common mode for the passive admittance run
* only. The kick is a 10 ps, 2 mA charge pulse, about 60 mV on the differential tank.
vhold ctref 0 dc 0.6
rhold ctref ct 1e12
iac tank_n tank_p dc 0 ac 1
ikick tank_n tank_p dc 0 pulse(0 2m 20p 1p 1p 10p 1)

.option method=trap
.control
define pk(a, b) vecmax(abs(a - b))
define pk4(d, g, s, b) max(max(max(pk(d, g), pk(d, s)), max(pk(d, b), pk(g, s))), max(pk(g, b), pk(s, b)))
set pk_pair = 0
* a pair's inner nodes are xpair0.dp in the schematic and xpair0_dp in Magic's flat netlist
set sep = "."
if extracted > 0
  set sep = "_"
end
set pk_offpair = 0
set pk_bank = 0
set pk_var = 0
set pk_tail = 0
set pk_mim = 0

* OPERATING POINT
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
let vct = v(ct)
let icore = -i(vcore) * 1e3
echo "v_ct_op_v = $&vct"
echo "i_core_op_ma = $&icore"
let ibias = @n.xcore.xmbias.nsg13_lv_nmos[ids] * 1e6
echo "ib_vco_ua = $&ibias"
set vct = "$&vct"

* one enabled and one disabled pair for the peak groups
let kon = first
let koff = first + pairs
if koff > 15
  let koff = koff - 16
end
set kon = "$&kon"
set koff = "$&koff"

* SMALL-SIGNAL LOOP GAIN
* Admittance of the running core, then of the same tank with every pair and the tail off and ct
* held at the running common mode. Their difference at the core's resonance is the pairs' net
* negative conductance, and its ratio to the passive loss is the loop gain.
if gain > 0
  ac lin 1201 4.5e9 8.5e9
  let yact = 1 / (v(tank_p) - v(tank_n))
  let bact = imag(yact)
  let gact = real(yact)
  let f0 = -1
  meas ac f0 when bact=0 cross=1
  meas ac gnet find gact at=f0
  set acplot = $curplot
  alter vhold dc = $vct
  alter rhold = 1
  alter ven dc = 0
  let k = 0
  while k < 16
    alter vm$&k dc = 0
    let k = k + 1
  end
  ac lin 1201 4.5e9 8.5e9
  let gpas = real(1 / (v(tank_p) - v(tank_n)))
  let f0 = {$acplot}.f0
  meas ac gloss find gpas at=f0
  if f0 > 0
    let lg = (gloss - {$acplot}.gnet) / gloss
    let f0ghz = f0 / 1e9
    let rpdiff = 1 / gloss
  else
    let lg = 0
    let f0ghz = 0
    let rpdiff = 0
  end
  echo "f_small_ghz = $&f0ghz"
  echo "rp_diff_ohm = $&rpdiff"
  echo "loop_gain = $&lg"
  alter rhold = 1e12
  alter ven dc = $vhigh
  let k = 0
  while k < 16
    let idx = k - first
    if idx < 0
      let idx = idx + 16
    end
    if idx < pairs
      alter vm$&k dc = $vhigh
    end
    let k = k + 1
  end

  * capacitance that vtune sees, at the operating point
  alter @iac[acmag] = 0
  alter @vvt[acmag] = 1
  foreach tune 0.3 0.6 0.9
    alter vvt dc = $tune
    ac lin 1 1e6 1e6
    let cvt = imag((v(vts) - v(vtune)) / 1000 / v(vtune)) / (2 * pi * 1e6) * 1e15
    let tv = floor($tune * 10 + 0.5)
    echo "c_vtune_v0p{$&tv}_ff = $&cvt"
  end
  alter vvt dc = $&const.vtune
  alter @iac[acmag] = 1
  alter @vvt[acmag] = 0
end

* FREQUENCY RUNS
if table > 0
  set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  set tunes = ( 0.3 0.6 0.9 )
else
  set codes = "$&band"
  if freq = 0
    set codes = ( )
  end
  set tunes = "$&const.vtune"
  if kvco > 0
    set tunes = ( 0.3 0.4 0.5 0.6 0.7 0.8 0.9 )
  end
end
set prev_low = 0
set prev_mid = 0

foreach code $codes
  if $code < first_code
    continue
  end
  let c3 = floor($code / 8)
  let c2 = floor(($code - 8 * c3) / 4)
  let c1 = floor(($code - 8 * c3 - 4 * c2) / 2)
  let c0 = $code - 8 * c3 - 4 * c2 - 2 * c1
  let lev0 = c0 * $vhigh
  let lev1 = c1 * $vhigh
  let lev2 = c2 * $vhigh
  let lev3 = c3 * $vhigh
  alter vb0 dc = $&lev0
  alter vb1 dc = $&lev1
  alter vb2 dc = $&lev2
  alter vb3 dc = $&lev3
  set tprev = 0
  set fprev = 0
  set kmin = 1e6
  set kmax = 0

  foreach tune $tunes
    alter vvt dc = $tune
    tran $&tstep $&tstop 0 $&tstep
    let vd = v(tank_p) - v(tank_n)
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when vd=0 rise=1 from=$&tfrom
    meas tran tlast when vd=0 rise=16 from=$&tfrom
    meas tran vdmax max vd from=$&tfrom to=$&tstop
    meas tran vdmin min vd from=$&tfrom to=$&tstop
    meas tran icore avg i(vcore) from=$&tfrom to=$&tstop
    meas tran vctavg avg v(ct) from=$&tfrom to=$&tstop
    if tfirst > 0 and tlast > tfirst
      let fghz = 15 / (tlast - tfirst) / 1e9
    else
      let fghz = 0
    end
    let ampv = (vdmax - vdmin) / 2
    let ima = -icore * 1e3
    let tv = floor($tune * 10 + 0.5)
    echo "f_b{$code}_v0p{$&tv}_ghz = $&fghz"
    echo "amp_b{$code}_v0p{$&tv}_v = $&ampv"
    echo "i_b{$code}_v0p{$&tv}_ma = $&ima"
    echo "vct_b{$code}_v0p{$&tv}_v = $&vctavg"
    if $tprev > 0
      let kv = (fghz - $fprev) / ($tune - $tprev) * 1000
      let tp = floor($tprev * 10 + 0.5)
      echo "kvco_b{$code}_v0p{$&tp}_v0p{$&tv}_mhz_v = $&kv"
      let w = min(kv, $kmin)
      set kmin = "$&w"
      let w = max(kv, $kmax)
      set kmax = "$&w"
    end
    set tprev = $tune
    set fprev = "$&fghz"
    set iprev = "$&ima"
    if tv = 3
      set flow = "$&fghz"
    end
    if tv = 6
      set fmid = "$&fghz"
    end
    if tv = 9
      set fhigh = "$&fghz"
    end

    * PEAKS, every terminal pair of every device class
    let z = 0 * vd
    let vh = v(vdd)
    let mon = v(m$kon)
    let moff = v(m$koff)
    let p = pk4(v(tank_p), mon, v(xcore.xpair{$kon}{$sep}dp), z)
    let p = max(p, pk4(v(tank_n), mon, v(xcore.xpair{$kon}{$sep}dn), z))
    let p = max(p, pk4(v(xcore.xpair{$kon}{$sep}dp), v(tank_n), z, z))
    let p = max(p, pk4(v(xcore.xpair{$kon}{$sep}dn), v(tank_p), z, z))
    let p = max(p, pk4(v(xcore.xpair{$kon}{$sep}dp), v(xcore.xpair{$kon}{$sep}en_b), z, z))
    let p = max(p, pk4(v(xcore.xpair{$kon}{$sep}dn), v(xcore.xpair{$kon}{$sep}en_b), z, z))
    let p = max(p, pk4(v(xcore.xpair{$kon}{$sep}en_b), v(m$kon), vh, vh))
    let p = max(p, pk4(v(xcore.xpair{$kon}{$sep}en_b), v(m$kon), z, z))
    let w = max(p, $pk_pair)
    set pk_pair = "$&w"
    let p = pk4(v(tank_p), moff, v(xcore.xpair{$koff}{$sep}dp), z)
    let p = max(p, pk4(v(tank_n), moff, v(xcore.xpair{$koff}{$sep}dn), z))
    let p = max(p, pk4(v(xcore.xpair{$koff}{$sep}dp), v(tank_n), z, z))
    let p = max(p, pk4(v(xcore.xpair{$koff}{$sep}dn), v(tank_p), z, z))
    let p = max(p, pk4(v(xcore.xpair{$koff}{$sep}dp), v(xcore.xpair{$koff}{$sep}en_b), z, z))
    let p = max(p, pk4(v(xcore.xpair{$koff}{$sep}dn), v(xcore.xpair{$koff}{$sep}en_b), z, z))
    let p = max(p, pk4(v(xcore.xpair{$koff}{$sep}en_b), v(m$koff), vh, vh))
    let p = max(p, pk4(v(xcore.xpair{$koff}{$sep}en_b), v(m$koff), z, z))
    let w = max(p, $pk_offpair)
    set pk_offpair = "$&w"
    let p = 0
    foreach bit 0 1 2 3
      let p = max(p, pk4(v(xcore.bp$bit), v(b$bit), v(xcore.bn$bit), z))
      let p = max(p, pk4(v(xcore.bias$bit), v(b$bit), v(ct), v(ct)))
      let p = max(p, pk4(v(xcore.bias$bit), v(b$bit), z, z))
    end
    let w = max(p, $pk_bank)
    set pk_bank = "$&w"
    let p = 0
    foreach slice 0 1 2
      let p = max(p, pk4(v(xcore.wp$slice), v(vtune), v(xcore.wp$slice), v(xcore.wp$slice)))
      let p = max(p, pk4(v(xcore.wn$slice), v(vtune), v(xcore.wn$slice), v(xcore.wn$slice)))
    end
    let w = max(p, $pk_var)
    set pk_var = "$&w"
    let p = pk4(v(xcore.tail), v(xcore.pgate), vh, vh)
    let p = max(p, pk4(v(ct), v(xcore.en_b), v(xcore.tail), vh))
    let p = max(p, pk4(v(xcore.dump), v(vco_en), v(xcore.tail), vh))
    let p = max(p, pk4(v(xcore.dump), v(xcore.dump), z, z))
    let p = max(p, pk4(v(xcore.en_b), v(vco_en), vh, vh))
    let p = max(p, pk4(v(xcore.en_b), v(vco_en), z, z))
    let p = max(p, pk4(v(xcore.pdiode), v(xcore.pdiode), vh, vh))
    let p = max(p, pk4(v(xcore.pdiode), v(ib_vco), z, z))
    let p = max(p, pk4(v(xcore.pdiode), v(xcore.en_b), v(xcore.pgate), z))
    let w = max(p, $pk_tail)
    set pk_tail = "$&w"
    let p = max(pk(v(tank_p), v(xcore.bp3)), pk(v(tank_p), v(xcore.wp2)))
    let p = max(p, pk(v(tank_p), v(tank_n)))
    let w = max(p, $pk_mim)
    set pk_mim = "$&w"
  end

  * BAND FIGURES, with the previous code where there is one
  if $kmax > 0
    echo "kvco_b{$code}_min_mhz_v = $kmin"
    echo "kvco_b{$code}_max_mhz_v = $kmax"
  end
  if table > 0
    let span = ($fhigh - $flow) * 1000
    echo "span_b{$code}_mhz = $&span"
    if $prev_mid > 0
      let step = ($prev_mid - $fmid) * 1000
      let overlap = ($fhigh - $prev_low) / ($prev_mid - $fmid) * 100
      echo "step_b{$code}_mhz = $&step"
      echo "overlap_b{$code}_pct = $&overlap"
    end
    set prev_low = $flow
    set prev_mid = $fmid
  end
end

* PUSHING, from a second run with more bias current
if push > 0
  let extra = push_ua * 1e-6
  alter ipush dc = $&extra
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(tank_p) - v(tank_n)
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when vd=0 rise=1 from=$&tfrom
  meas tran tlast when vd=0 rise=16 from=$&tfrom
  meas tran icore avg i(vcore) from=$&tfrom to=$&tstop
  if tfirst > 0 and tlast > tfirst
    let fpush = 15 / (tlast - tfirst) / 1e9
    let ipushed = -icore * 1e3
    let pushing = (fpush - $fprev) / (ipushed - $iprev) * 1000
    echo "i_pushed_ma = $&ipushed"
    echo "f_pushed_ghz = $&fpush"
    echo "pushing_mhz_ma = $&pushing"
  end
  alter ipush dc = 0
end

* START-UP from vco_en, with a kick of about 1 mV
if startup > 0
  alter @ven[pulse] = [ 0 $vhigh 1e-9 40e-12 40e-12 1 2 ]
  alter @ikick[pulse] = [ 0 35e-6 1.2e-9 1e-12 1e-12 10e-12 1 ]
  tran $&tstep 20e-9 0 $&tstep
  let vd = v(tank_p) - v(tank_n)
  meas tran vdfinal max vd from=17e-9 to=20e-9
  let level = 0.9 * vdfinal
  let tamp = -1
  meas tran tamp when vd=$&level rise=1 from=1e-9
  meas tran istart avg i(vcore) from=17e-9 to=20e-9
  if tamp > 0
    let tstart = (tamp - 1e-9) * 1e9
  else
    let tstart = -1
  end
  let ist = -istart * 1e3
  echo "t_start_ns = $&tstart"
  echo "amp_start_v = $&vdfinal"
  echo "i_start_ma = $&ist"
end

echo "vpk_pair_v = $pk_pair"
echo "vpk_offpair_v = $pk_offpair"
echo "vpk_bank_v = $pk_bank"
echo "vpk_var_v = $pk_var"
echo "vpk_tail_v = $pk_tail"
echo "vpk_mim_v = $pk_mim"
let w = max($pk_pair, $pk_offpair)
let w = max(w, $pk_bank)
let w = max(w, $pk_var)
let w = max(w, $pk_tail)
echo "vpk_max_v = $&w"
.endc
.end
