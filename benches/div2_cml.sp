* div2_cml: division, quadrature, swing, supply current and free-running frequency
.include header.spice
.include cells/div2_cml.sp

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

* Preset one state. A transient has no noise, so from the balanced operating point the free-running
* divider may never start (see benches/div2_cml_start.sp).
.ic v(ip)=1.1 v(in)=0.8 v(qp)=1.1 v(qn)=0.8

.control
* INPUT LOAD ON THE TANK, small signal at the operating point
op
let v_ib_cml = v(ib_cml)
let v_ck_bias = v(xdut.vck)
let i_clock_bias_ua = @n.xdut.xmmt.nsg13_lv_nmos[ids]*1e6
let v_out_bias = v(ip)
echo "v_ib_cml = $&v_ib_cml"
echo "v_ck_bias = $&v_ck_bias"
echo "i_clock_bias_ua = $&i_clock_bias_ua"
echo "v_out_bias = $&v_out_bias"
ac lin 1 6.4g 6.4g
let cin_ff = imag(-i(vinp)/v(inp))/(2*pi*6.4e9)*1e15
let ck_ratio = mag(v(xdut.ckp)/v(inp))
echo "cin_ff = $&cin_ff"
echo "ck_ratio = $&ck_ratio"

* NOMINAL, 6.4 GHz
tran 1p 12n 0 1p
let ta = -1
let tb = -1
let tq = -1
let dmax = 0
let dmin = 0
let qmax = 0
let qmin = 0
meas tran ta when v(di)=0 rise=1 td=6n
meas tran tb when v(di)=0 rise=11 td=6n
meas tran tq when v(dq)=0 rise=1 td=$&ta
meas tran dmax max v(di) from=6n to=12n
meas tran dmin min v(di) from=6n to=12n
meas tran qmax max v(dq) from=6n to=12n
meas tran qmin min v(dq) from=6n to=12n
meas tran iavg avg i(vdut) from=6n to=12n
meas tran vsup avg v(vdut) from=6n to=12n
meas tran cmavg avg v(ip) from=6n to=12n
meas tran ckmin min v(xdut.ckp) from=6n to=12n
meas tran ckmax max v(xdut.ckp) from=6n to=12n
meas tran smin min v(xdut.smt) from=6n to=12n
let fout_ghz = 0
let iq_phase_deg = 0
if (ta > 0) & (tb > ta)
  let fout_ghz = 10/(tb-ta)/1e9
  if tq > ta
    let iq_phase_deg = (tq-ta)*fout_ghz*1e9*360
  end
end
let swing_mv = (dmax-dmin)*1000
let swing_q_mv = (qmax-qmin)*1000
let i_ma = -iavg*1000
let p_mw = i_ma*vsup
let out_cm_v = cmavg
let ck_pp_v = ckmax-ckmin
let vds_data_max_v = vsup - smin
echo "fout_ghz = $&fout_ghz"
echo "iq_phase_deg = $&iq_phase_deg"
echo "swing_mv = $&swing_mv"
echo "swing_q_mv = $&swing_q_mv"
echo "i_ma = $&i_ma"
echo "p_mw = $&p_mw"
echo "out_cm_v = $&out_cm_v"
echo "ck_pp_v = $&ck_pp_v"
echo "vds_data_max_v = $&vds_data_max_v"

* BAND EDGES, at the smallest tank swing of 0.3 V
* a pass needs fout within 0.5% of fin/2 and 300 mV of differential swing
alterparam amp=0.3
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
let ok_5p5 = 0
let fout_5p5_ghz = 0
if (ta > 0) & (tb > ta)
  let fout_5p5_ghz = 10/(tb-ta)/1e9
  if (abs(fout_5p5_ghz/(5.5e9/2e9)-1) < 0.005) & (dmax-dmin > 0.3)
    let ok_5p5 = 1
  end
end
let swing_5p5_mv = (dmax-dmin)*1000
echo "ok_5p5 = $&ok_5p5"
echo "fout_5p5_ghz = $&fout_5p5_ghz"
echo "swing_5p5_mv = $&swing_5p5_mv"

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
let ok_7p5 = 0
let fout_7p5_ghz = 0
if (ta > 0) & (tb > ta)
  let fout_7p5_ghz = 10/(tb-ta)/1e9
  if (abs(fout_7p5_ghz/(7.5e9/2e9)-1) < 0.005) & (dmax-dmin > 0.3)
    let ok_7p5 = 1
  end
end
let swing_7p5_mv = (dmax-dmin)*1000
echo "ok_7p5 = $&ok_7p5"
echo "fout_7p5_ghz = $&fout_7p5_ghz"
echo "swing_7p5_mv = $&swing_7p5_mv"

* FREE RUNNING, inputs held at their bias
alterparam fin=6.4g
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
meas tran iavg avg i(vdut) from=6n to=12n
let f_free_ghz = 0
if (ta > 0) & (tb > ta) & (dmax-dmin > 0.05)
  let f_free_ghz = 10/(tb-ta)/1e9
end
let swing_free_mv = (dmax-dmin)*1000
let i_free_ma = -iavg*1000
echo "f_free_ghz = $&f_free_ghz"
echo "swing_free_mv = $&swing_free_mv"
echo "i_free_ma = $&i_free_ma"

* SMALLEST INPUT THAT DIVIDES AT 6.4 GHZ
set min_amp = -1
foreach a 0.3 0.2 0.15 0.1 0.07 0.05 0.03 0.02
  alterparam amp=$a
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
  let ok = 0
  if (ta > 0) & (tb > ta)
    if (abs(10/(tb-ta)/3.2e9-1) < 0.005) & (dmax-dmin > 0.3)
      let ok = 1
    end
  end
  if ok = 0
    break
  end
  set min_amp = $a
end
echo "min_amp_v = $min_amp"
.endc
.end
