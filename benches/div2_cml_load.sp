* div2_cml: driving the two cml2cmos converters and their 150 fF lane loads
.include header.spice
.include cells/div2_cml.sp
.include cells/cml2cmos.sp

.param fin=6.4g amp=0.35

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
iib vdd ib_cml 20u

* TANK DRIVE, 50 ohm per side
vinp sp 0 sin(0.6 {amp} {fin} 0 0 0) ac 1
vinn sn 0 sin(0.6 {amp} {fin} 0 0 180) ac 1 180
rinp sp inp 50
rinn sn inn 50

xdut vdut 0 inp inn ib_cml ip in qp qn div2_cml

* CONVERTERS AND WIRE
cwip ip 0 5f
cwin in 0 5f
cwqp qp 0 5f
cwqn qn 0 5f
ibuf vdd ib_buf 20u
xbufi vdut 0 ip in ib_buf oi obi cml2cmos
xbufq vdut 0 qp qn ib_buf oq obq cml2cmos
* spare converter for its input capacitance
vtp tp 0 dc 0.85 ac 1
vtn tn 0 dc 0.85 ac 1 180
ibx vdd ib_x 10u
xbufx vdut 0 tp tn ib_x ox oxb cml2cmos
clx ox 0 150f
clxb oxb 0 150f
cli oi 0 150f
clib obi 0 150f
clq oq 0 150f
clqb obq 0 150f

* DIFFERENTIAL PROBES
bdi di 0 v=v(ip)-v(in)
bdq dq 0 v=v(qp)-v(qn)

* Start from a set state, because the symmetric operating point is a balanced latch and can linger.
.ic v(ip)=1.1 v(in)=0.8 v(qp)=1.1 v(qn)=0.8

.control
op
ac lin 1 3.2g 3.2g
let cin_buf_ff = imag(-i(vtp))/(2*pi*3.2e9)*1e15
echo "cin_buf_ff = $&cin_buf_ff"

tran 1p 20n 0 1p
let ta = -1
let tb = -1
let tq = -1
let tc = -1
let dmax = 0
let dmin = 0
meas tran ta when v(di)=0 rise=1 td=14n
meas tran tb when v(di)=0 rise=11 td=14n
meas tran tq when v(dq)=0 rise=1 td=$&ta
meas tran dmax max v(di) from=14n to=20n
meas tran dmin min v(di) from=14n to=20n
meas tran tc when v(oi)=0.6 rise=1 td=14n
meas tran td when v(oi)=0.6 rise=11 td=14n
let fout_ghz = 0
let iq_phase_deg = 0
let f_lane_ghz = 0
if (ta > 0) & (tb > ta)
  let fout_ghz = 10/(tb-ta)/1e9
  if tq > ta
    let iq_phase_deg = (tq-ta)*fout_ghz*1e9*360
  end
end
if (tc > 0) & (td > tc)
  let f_lane_ghz = 10/(td-tc)/1e9
end
let swing_mv = (dmax-dmin)*1000
echo "fout_ghz = $&fout_ghz"
echo "iq_phase_deg = $&iq_phase_deg"
echo "swing_mv = $&swing_mv"
echo "f_lane_ghz = $&f_lane_ghz"
.endc
.end
