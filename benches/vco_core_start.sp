.include header.spice
.include cells/coil.sp
.include cells/vco_core.sp

* SUPPLY AND BIAS
vsup vdd 0 dc {vdd}
vbias vdd_bias 0 dc {vdd}
iib vdd_bias ib_vco dc 20u
iib2 vdd_bias ib2 dc 20u

* OSCILLATOR WITH K_MIN = 14 PAIRS
xcore vdd 0 tank_p tank_n ct vtune b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vco_en ib_vco vco_core
xcoil vdd 0 tank_p tank_n ct coil
xloadp tank_p 0 cparasitic c=15f
xloadn tank_n 0 cparasitic c=15f

* PASSIVE COPY
* Every pair off and ct held at the oscillator's own operating point, so its tank admittance
* is the loss that the enabled pairs must overcome.
xpassive vdd 0 p2 n2 ct2 vtune b0 b1 b2 b3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib2 vco_core
xcoil2 vdd 0 p2 n2 ct2 coil
xload2p p2 0 cparasitic c=15f
xload2n n2 0 cparasitic c=15f
vct2 ct2 0 dc 0.6

* TUNING, CODES AND MASK
vvt vtune 0 dc 0.6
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
rm10 vdd m10 100
rm11 vdd m11 100
rm12 vdd m12 100
rm13 vdd m13 100
rm14 0 m14 100
rm15 0 m15 100
ren vdd vco_en 100

* AC PROBES AND KICK
* The kick is a 10 ps charge pulse of about 1 mV on the differential tank (about 0.35 pF).
iacp tank_n tank_p dc 0 ac 1
iacp2 n2 p2 dc 0 ac 1
ikick tank_n tank_p dc 0 pulse(0 35u 20p 1p 1p 10p 1)

.option method=trap
.control
op
let vct = v(ct)
echo "vct_v = $&vct"
alter vct2 dc = $&vct

* small-signal loop gain at the oscillator's resonance
ac lin 1001 5e9 8e9
let y1 = 1 / (v(tank_p) - v(tank_n))
let y2 = 1 / (v(p2) - v(n2))
let b1 = imag(y1)
let g1 = real(y1)
let g2 = real(y2)
let f0 = -1
meas ac f0 when b1=0 cross=1
meas ac gnet find g1 at=f0
meas ac gloss find g2 at=f0
if f0 > 0
  let lg = (gloss - gnet) / gloss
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

* start-up from the kick
tran 2.5p 12n 0 2.5p
let vd = v(tank_p) - v(tank_n)
meas tran vdmax max vd from=10n to=12n
meas tran vdmin min vd from=10n to=12n
let ampv = (vdmax - vdmin) / 2
let level = 0.9 * ampv
let tst = -1
meas tran tst when vd=$&level rise=1
if tst > 0
  let tstns = tst * 1e9
else
  let tstns = -1
end
echo "amp_v = $&ampv"
echo "t_start_ns = $&tstns"
.endc
.end
