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
set pk_pair = 0
set pk_onsw = 0
set pk_offsw = 0
set pk_banksw = 0
set pk_var = 0
set pk_tail = 0

* both mask ends, K_MIN = 14 and K_MAX = 16
foreach pairs 14 16
  let k = 0
  while k < 16
    if k < $pairs
      alter vm$&k dc = $vhigh
    else
      alter vm$&k dc = 0
    end
    let k = k + 1
  end

  foreach code 0 15
    let lev = $code / 15 * $vhigh
    alter vb0 dc = $&lev
    alter vb1 dc = $&lev
    alter vb2 dc = $&lev
    alter vb3 dc = $&lev

    foreach tune 0.3 0.9
      alter vvt dc = $tune
      tran 2.5p 10n 0 2.5p

      * cross pair, enabled
      let dp = v(xcore.xpair0.dp)
      let dn = v(xcore.xpair0.dn)
      let pair = vecmax(abs(dp - v(tank_n)))
      let pair = max(pair, vecmax(abs(dn - v(tank_p))))
      let pair = max(pair, vecmax(abs(v(tank_n))))
      let pair = max(pair, vecmax(abs(v(tank_p))))
      let pair = max(pair, vecmax(abs(dp)))
      let pair = max(pair, vecmax(abs(dn)))

      * drain switches, enabled and disabled
      let onsw = vecmax(abs(v(tank_p) - v(m0)))
      let onsw = max(onsw, vecmax(abs(v(tank_p) - dp)))
      let onsw = max(onsw, vecmax(abs(v(m0) - dp)))
      let onsw = max(onsw, vecmax(abs(v(m0))))
      let offsw = 0
      if $pairs < 16
        let dpoff = v(xcore.xpair15.dp)
        let dnoff = v(xcore.xpair15.dn)
        let offsw = vecmax(abs(v(tank_p) - v(m15)))
        let offsw = max(offsw, vecmax(abs(v(tank_n) - v(m15))))
        let offsw = max(offsw, vecmax(abs(v(tank_p) - dpoff)))
        let offsw = max(offsw, vecmax(abs(v(tank_n) - dnoff)))
        let offsw = max(offsw, vecmax(abs(v(m15) - dpoff)))
        let offsw = max(offsw, vecmax(abs(dpoff - v(tank_n))))
        let offsw = max(offsw, vecmax(abs(dpoff)))
      end

      * bank switches, MSB and LSB
      let banksw = vecmax(abs(v(xcore.bp3) - v(xcore.bn3)))
      let banksw = max(banksw, vecmax(abs(v(xcore.bp3) - v(b3))))
      let banksw = max(banksw, vecmax(abs(v(xcore.bn3) - v(b3))))
      let banksw = max(banksw, vecmax(abs(v(xcore.bp3))))
      let banksw = max(banksw, vecmax(abs(v(xcore.bn3))))
      let banksw = max(banksw, vecmax(abs(v(xcore.bp0) - v(xcore.bn0))))
      let banksw = max(banksw, vecmax(abs(v(xcore.bp0) - v(b0))))
      let banksw = max(banksw, vecmax(abs(v(xcore.bn0) - v(b0))))
      let banksw = max(banksw, vecmax(abs(v(xcore.bp0))))
      let banksw = max(banksw, vecmax(abs(v(b3))))

      * varactors
      let varac = vecmax(abs(v(xcore.gp) - v(vtune)))
      let varac = max(varac, vecmax(abs(v(xcore.gn) - v(vtune))))
      let varac = max(varac, vecmax(abs(v(xcore.gp))))
      let varac = max(varac, vecmax(abs(v(xcore.gn))))

      * tail source, enable and dump switches
      let tail = vecmax(abs(v(vdd) - v(xcore.tail)))
      let tail = max(tail, vecmax(abs(v(vdd) - v(xcore.pgate))))
      let tail = max(tail, vecmax(abs(v(xcore.tail) - v(xcore.pgate))))
      let tail = max(tail, vecmax(abs(v(vdd) - v(ct))))
      let tail = max(tail, vecmax(abs(v(xcore.tail) - v(ct))))
      let tail = max(tail, vecmax(abs(v(xcore.en_b) - v(ct))))
      let tail = max(tail, vecmax(abs(v(xcore.en_b) - v(xcore.tail))))
      let tail = max(tail, vecmax(abs(v(xcore.tail) - v(xcore.dump))))
      let tail = max(tail, vecmax(abs(v(vco_en) - v(xcore.dump))))
      let tail = max(tail, vecmax(abs(v(vdd) - v(xcore.dump))))

      echo "run k=$pairs code=$code vtune=$tune: pair $&pair onsw $&onsw offsw $&offsw banksw $&banksw var $&varac tail $&tail"
      let w = max(pair, $pk_pair)
      set pk_pair = "$&w"
      let w = max(onsw, $pk_onsw)
      set pk_onsw = "$&w"
      let w = max(offsw, $pk_offsw)
      set pk_offsw = "$&w"
      let w = max(banksw, $pk_banksw)
      set pk_banksw = "$&w"
      let w = max(varac, $pk_var)
      set pk_var = "$&w"
      let w = max(tail, $pk_tail)
      set pk_tail = "$&w"
    end
  end
end

let vworst = max($pk_pair, $pk_onsw)
let vworst = max(vworst, $pk_offsw)
let vworst = max(vworst, $pk_banksw)
let vworst = max(vworst, $pk_var)
let vworst = max(vworst, $pk_tail)
echo "vpk_pair_v = $pk_pair"
echo "vpk_onsw_v = $pk_onsw"
echo "vpk_offsw_v = $pk_offsw"
echo "vpk_banksw_v = $pk_banksw"
echo "vpk_var_v = $pk_var"
echo "vpk_tail_v = $pk_tail"
echo "vpk_max_v = $&vworst"
.endc
.end
