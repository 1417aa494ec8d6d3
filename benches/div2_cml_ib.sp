* div2_cml: band edges and free-running frequency with the bias current 20% low and high
.include header.spice
.include cells/div2_cml.sp

.param fin=6.4g amp=0.3 ib=20u

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
iib vdd ib_cml {ib}

* TANK DRIVE, 50 ohm per side
vinp sp 0 sin(0.6 {amp} {fin} 0 0 0) ac 1
vinn sn 0 sin(0.6 {amp} {fin} 0 0 180) ac 1 180
rinp sp inp 50
rinn sn inn 50

xdut vdut 0 inp inn ib_cml ip in qp qn div2_cml

* CML2CMOS INPUTS AND WIRE
cip ip 0 10f
cin in 0 10f
cqp qp 0 10f
cqn qn 0 10f
cwip ip 0 5f
cwin in 0 5f
cwqp qp 0 5f
cwqn qn 0 5f

* DIFFERENTIAL PROBES
bdi di 0 v=v(ip)-v(in)
bdq dq 0 v=v(qp)-v(qn)

* Start from a set state, because the symmetric operating point is a balanced latch and can linger.
.ic v(ip)=1.1 v(in)=0.8 v(qp)=1.1 v(qn)=0.8

.control
* BIAS 16U
alterparam ib=16u
alterparam fin=5.5e9
alterparam amp=0.3
reset
tran 1p 12n 0 1p
let ta = -1
let tb = -1
let dmax = 0
let dmin = 0
meas tran ta when v(di)=0 rise=1 td=6n
meas tran tb when v(di)=0 rise=11 td=6n
meas tran dmax max v(di) from=6n to=12n
meas tran dmin min v(di) from=6n to=12n
let fo = 0
if (ta > 0) & (tb > ta)
  let fo = 10/(tb-ta)/1e9
end
let ok_5p5_iblo = 0
if (abs(fo/(5.5e9/2e9)-1) < 0.005) & (dmax-dmin > 0.3)
  let ok_5p5_iblo = 1
end
echo "ok_5p5_iblo = $&ok_5p5_iblo"

alterparam fin=7.5e9
alterparam amp=0.3
reset
tran 1p 12n 0 1p
let ta = -1
let tb = -1
let dmax = 0
let dmin = 0
meas tran ta when v(di)=0 rise=1 td=6n
meas tran tb when v(di)=0 rise=11 td=6n
meas tran dmax max v(di) from=6n to=12n
meas tran dmin min v(di) from=6n to=12n
let fo = 0
if (ta > 0) & (tb > ta)
  let fo = 10/(tb-ta)/1e9
end
let ok_7p5_iblo = 0
if (abs(fo/(7.5e9/2e9)-1) < 0.005) & (dmax-dmin > 0.3)
  let ok_7p5_iblo = 1
end
echo "ok_7p5_iblo = $&ok_7p5_iblo"

alterparam fin=6.4e9
alterparam amp=0
reset
tran 1p 12n 0 1p
let ta = -1
let tb = -1
let dmax = 0
let dmin = 0
meas tran ta when v(di)=0 rise=1 td=6n
meas tran tb when v(di)=0 rise=11 td=6n
meas tran dmax max v(di) from=6n to=12n
meas tran dmin min v(di) from=6n to=12n
let fo = 0
if (ta > 0) & (tb > ta)
  let fo = 10/(tb-ta)/1e9
end
if dmax-dmin < 0.05
  let fo = 0
end
let f_free_ghz_iblo = fo
echo "f_free_ghz_iblo = $&f_free_ghz_iblo"

* BIAS 24U
alterparam ib=24u
alterparam fin=5.5e9
alterparam amp=0.3
reset
tran 1p 12n 0 1p
let ta = -1
let tb = -1
let dmax = 0
let dmin = 0
meas tran ta when v(di)=0 rise=1 td=6n
meas tran tb when v(di)=0 rise=11 td=6n
meas tran dmax max v(di) from=6n to=12n
meas tran dmin min v(di) from=6n to=12n
let fo = 0
if (ta > 0) & (tb > ta)
  let fo = 10/(tb-ta)/1e9
end
let ok_5p5_ibhi = 0
if (abs(fo/(5.5e9/2e9)-1) < 0.005) & (dmax-dmin > 0.3)
  let ok_5p5_ibhi = 1
end
echo "ok_5p5_ibhi = $&ok_5p5_ibhi"

alterparam fin=7.5e9
alterparam amp=0.3
reset
tran 1p 12n 0 1p
let ta = -1
let tb = -1
let dmax = 0
let dmin = 0
meas tran ta when v(di)=0 rise=1 td=6n
meas tran tb when v(di)=0 rise=11 td=6n
meas tran dmax max v(di) from=6n to=12n
meas tran dmin min v(di) from=6n to=12n
let fo = 0
if (ta > 0) & (tb > ta)
  let fo = 10/(tb-ta)/1e9
end
let ok_7p5_ibhi = 0
if (abs(fo/(7.5e9/2e9)-1) < 0.005) & (dmax-dmin > 0.3)
  let ok_7p5_ibhi = 1
end
echo "ok_7p5_ibhi = $&ok_7p5_ibhi"

alterparam fin=6.4e9
alterparam amp=0
reset
tran 1p 12n 0 1p
let ta = -1
let tb = -1
let dmax = 0
let dmin = 0
meas tran ta when v(di)=0 rise=1 td=6n
meas tran tb when v(di)=0 rise=11 td=6n
meas tran dmax max v(di) from=6n to=12n
meas tran dmin min v(di) from=6n to=12n
let fo = 0
if (ta > 0) & (tb > ta)
  let fo = 10/(tb-ta)/1e9
end
if dmax-dmin < 0.05
  let fo = 0
end
let f_free_ghz_ibhi = fo
echo "f_free_ghz_ibhi = $&f_free_ghz_ibhi"

.endc
.end
