.include header.spice
.include cells/coil.sp
.include cells/vco_core.sp

* SUPPLY AND BIAS
vsup vdd 0 dc {vdd}
vbias vdd_bias 0 dc {vdd}
iib vdd_bias ib_vco dc 20u

* CORE, COIL AND DIVIDER LOAD
xcore vdd 0 tank_p tank_n ct vtune b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vco_en ib_vco vco_core
xcoil vdd 0 tank_p tank_n ct coil
xloadp tank_p 0 cparasitic c=15f
xloadn tank_n 0 cparasitic c=15f

* TUNING
vvt vtune 0 dc 0.6

* CODES AND MASK
* Static levels behind 100 ohm. The control block moves the band code between runs.
vb0 b0s 0 dc 0
vb1 b1s 0 dc 0
vb2 b2s 0 dc 0
vb3 b3s 0 dc 0
rb0 b0s b0 100
rb1 b1s b1 100
rb2 b2s b2 100
rb3 b3s b3 100
rm0 vdd m0 100
rm1 vdd m1 100
rm2 vdd m2 100
rm3 vdd m3 100
rm4 vdd m4 100
rm5 vdd m5 100
rm6 vdd m6 100
rm7 vdd m7 100
rm8 vdd m8 100
rm9 vdd m9 100
rm10 0 m10 100
rm11 0 m11 100
rm12 0 m12 100
rm13 0 m13 100
rm14 0 m14 100
rm15 0 m15 100
ren vdd vco_en 100

* KICK
* The transient starts from the operating point, so the tail's gate filter is settled and only the tank is kicked.
.ic v(tank_p)=0.625 v(tank_n)=0.575

.option method=trap
.control
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
set tstop = 14e-9
set tfrom = 10.3e-9

foreach code 0 7 8 15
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

  foreach tune 0.3 0.6 0.9
    alter vvt dc = $tune
    tran 2.5p $tstop 0 2.5p
    let vd = v(tank_p) - v(tank_n)
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when vd=0 rise=1 from=$tfrom
    meas tran tlast when vd=0 rise=21 from=$tfrom
    meas tran vdmax max vd from=$tfrom to=$tstop
    meas tran vdmin min vd from=$tfrom to=$tstop
    meas tran isup avg i(vsup) from=$tfrom to=$tstop
    if tfirst > 0 and tlast > tfirst
      let fghz = 20 / (tlast - tfirst) / 1e9
    else
      let fghz = 0
    end
    let ampv = (vdmax - vdmin) / 2
    let ima = -isup * 1e3

    if $tune < 0.45
      echo "f_b{$code}_v0p3_ghz = $&fghz"
      echo "amp_b{$code}_v0p3_v = $&ampv"
      set flow = "$&fghz"
    end
    if $tune > 0.45 and $tune < 0.75
      echo "f_b{$code}_v0p6_ghz = $&fghz"
      echo "amp_b{$code}_v0p6_v = $&ampv"
      if $code = 7
        echo "amp_v = $&ampv"
        echo "i_ma = $&ima"
      end
    end
    if $tune > 0.75
      echo "f_b{$code}_v0p9_ghz = $&fghz"
      echo "amp_b{$code}_v0p9_v = $&ampv"
      set fhigh = "$&fghz"
    end
  end
  let kvco = ($fhigh - $flow) / 0.6 * 1000
  echo "kvco_b{$code}_mhz_v = $&kvco"
end
.endc
.end
