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
* Static levels behind 100 ohm, code 7 and 10 pairs. vco_en rises at 1 ns.
vb0 b0s 0 dc {vdd}
vb1 b1s 0 dc {vdd}
vb2 b2s 0 dc {vdd}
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
ven ens 0 pwl(0 0 1n 0 1.04n {vdd})
ren ens vco_en 100

* KICK
* About 1 mV on the differential tank once the tail is open.
ikick tank_n tank_p dc 0 pulse(0 35u 1.2n 1p 1p 10p 1)

.option method=trap
.control
tran 2.5p 20n 0 2.5p
let isup = -i(vsup)
let vd = v(tank_p) - v(tank_n)
meas tran ifinal avg isup from=17n to=20n
meas tran vdmax max vd from=17n to=20n
let ilevel = 0.9 * ifinal
let vlevel = 0.9 * vdmax
let ttail = -1
let tamp = -1
meas tran ttail when isup=$&ilevel rise=1 from=1n
meas tran tamp when vd=$&vlevel rise=1 from=1n
if ttail > 0
  let ttailns = (ttail - 1e-9) * 1e9
else
  let ttailns = -1
end
if tamp > 0
  let tampns = (tamp - 1e-9) * 1e9
else
  let tampns = -1
end
let ima = ifinal * 1e3
echo "i_ma = $&ima"
echo "t_tail_ns = $&ttailns"
echo "t_amp_ns = $&tampns"
.endc
.end
