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
* Static levels behind 100 ohm, set by the control block for each run.
vb0 b0s 0 dc 0
vb1 b1s 0 dc 0
vb2 b2s 0 dc 0
vb3 b3s 0 dc 0
rb0 b0s b0 100
rb1 b1s b1 100
rb2 b2s b2 100
rb3 b3s b3 100
vm0 ms0 0 dc 0
rm0 ms0 m0 100
vm1 ms1 0 dc 0
rm1 ms1 m1 100
vm2 ms2 0 dc 0
rm2 ms2 m2 100
vm3 ms3 0 dc 0
rm3 ms3 m3 100
vm4 ms4 0 dc 0
rm4 ms4 m4 100
vm5 ms5 0 dc 0
rm5 ms5 m5 100
vm6 ms6 0 dc 0
rm6 ms6 m6 100
vm7 ms7 0 dc 0
rm7 ms7 m7 100
vm8 ms8 0 dc 0
rm8 ms8 m8 100
vm9 ms9 0 dc 0
rm9 ms9 m9 100
vm10 ms10 0 dc 0
rm10 ms10 m10 100
vm11 ms11 0 dc 0
rm11 ms11 m11 100
vm12 ms12 0 dc 0
rm12 ms12 m12 100
vm13 ms13 0 dc 0
rm13 ms13 m13 100
vm14 ms14 0 dc 0
rm14 ms14 m14 100
vm15 ms15 0 dc 0
rm15 ms15 m15 100
ren vdd vco_en 100

* KICK
.ic v(tank_p)=0.625 v(tank_n)=0.575

.option method=trap
.control
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
set tstop = 10e-9
set tfrom = 6.3e-9

foreach pairs 10 14 16
  let k = 0
  while k < 16
    if k < $pairs
      alter vm$&k dc = $vhigh
    else
      alter vm$&k dc = 0
    end
    let k = k + 1
  end

  foreach code 6 7 8 9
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
      if tfirst > 0 and tlast > tfirst
        let fghz = 20 / (tlast - tfirst) / 1e9
      else
        let fghz = 0
      end
      if $tune < 0.45
        echo "f_k{$pairs}_b{$code}_v0p3_ghz = $&fghz"
      end
      if $tune > 0.45 and $tune < 0.75
        echo "f_k{$pairs}_b{$code}_v0p6_ghz = $&fghz"
      end
      if $tune > 0.75
        echo "f_k{$pairs}_b{$code}_v0p9_ghz = $&fghz"
      end
    end
  end
end
.endc
.end
