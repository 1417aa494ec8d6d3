* div2_cml: division with the largest tank swing, 0.6 V per side
.include header.spice
.include cells/div2_cml.sp

.param fin=6.4g amp=0.6

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
iib vdd ib_cml 20u

* TANK DRIVE, 50 ohm per side
vinp sp 0 sin(0.6 {amp} {fin} 0 0 0)
vinn sn 0 sin(0.6 {amp} {fin} 0 0 180)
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
alterparam fin=5.5e9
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
meas tran ckmin min v(xdut.ckp) from=6n to=12n
meas tran ckmax max v(xdut.ckp) from=6n to=12n
let ok_5p5_big = 0
if (ta > 0) & (tb > ta)
  if (abs(10/(tb-ta)/(5.5e9/2)-1) < 0.005) & (dmax-dmin > 0.3)
    let ok_5p5_big = 1
  end
end
let ck_min_5p5_v = ckmin
let ck_max_5p5_v = ckmax
echo "ok_5p5_big = $&ok_5p5_big"
echo "ck_min_5p5_v = $&ck_min_5p5_v"
echo "ck_max_5p5_v = $&ck_max_5p5_v"

alterparam fin=6.4e9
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
meas tran ckmin min v(xdut.ckp) from=6n to=12n
meas tran ckmax max v(xdut.ckp) from=6n to=12n
let ok_6p4_big = 0
if (ta > 0) & (tb > ta)
  if (abs(10/(tb-ta)/(6.4e9/2)-1) < 0.005) & (dmax-dmin > 0.3)
    let ok_6p4_big = 1
  end
end
let ck_min_6p4_v = ckmin
let ck_max_6p4_v = ckmax
echo "ok_6p4_big = $&ok_6p4_big"
echo "ck_min_6p4_v = $&ck_min_6p4_v"
echo "ck_max_6p4_v = $&ck_max_6p4_v"

alterparam fin=7.5e9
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
meas tran ckmin min v(xdut.ckp) from=6n to=12n
meas tran ckmax max v(xdut.ckp) from=6n to=12n
let ok_7p5_big = 0
if (ta > 0) & (tb > ta)
  if (abs(10/(tb-ta)/(7.5e9/2)-1) < 0.005) & (dmax-dmin > 0.3)
    let ok_7p5_big = 1
  end
end
let ck_min_7p5_v = ckmin
let ck_max_7p5_v = ckmax
echo "ok_7p5_big = $&ok_7p5_big"
echo "ck_min_7p5_v = $&ck_min_7p5_v"
echo "ck_max_7p5_v = $&ck_max_7p5_v"

.endc
.end
