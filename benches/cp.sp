Charge pump: currents, matching, leakage, dump buffer, net charge and power
.include header.spice
.include cells/cp.sp
.include cells/lpf.sp

.param ib=20u              $ from the bias block at the default trim
.param cload=0.45p         $ varactor and monitor inputs on vtune
.param vstep=20m           $ step on out for the loop checks

* DC PUMP, OUT HELD BY A SOURCE
Vdd1 vdd1 0 {vdd}
Iib1 vdd1 ib1 {ib}
Vmid1 vmid1 0 {vdd/2}
Vup1 up1s 0 0
Vupb1 upb1s 0 {vdd}
Vdn1 dn1s 0 0
Vdnb1 dnb1s 0 {vdd}
Rup1 up1s up1 100
Rupb1 upb1s upb1 100
Rdn1 dn1s dn1 100
Rdnb1 dnb1s dnb1 100
Xdc vdd1 0 up1 upb1 dn1 dnb1 ib1 0 vmid1 out1 cp
Vout out1 0 {vdd/2}

* PUMP INTO THE LOOP FILTER
* up and dn overlap for 300 ps every 5 ns. hold is high until 10 ns, so the first two pulses must stay parked.
Vdd2 vdd2 0 {vdd}
Iib2 vdd2 ib2 {ib}
Vmid2 vmid2 0 {vdd/2}
Vup2 up2s 0 PULSE(0 {vdd} 2n 40p 40p 260p 5n)
Vupb2 upb2s 0 PULSE({vdd} 0 2n 40p 40p 260p 5n)
Vdn2 dn2s 0 PULSE(0 {vdd} 2n 40p 40p 260p 5n)
Vdnb2 dnb2s 0 PULSE({vdd} 0 2n 40p 40p 260p 5n)
Vhold2 hold2s 0 PWL(0 {vdd} 10n {vdd} 10.04n 0)
Rup2 up2s up2 100
Rupb2 upb2s upb2 100
Rdn2 dn2s dn2 100
Rdnb2 dnb2s dnb2 100
Rhold2 hold2s hold2 1k
Xtr vdd2 0 up2 upb2 dn2 dnb2 ib2 hold2 vmid2 out2 cp
Vmeter out2 lf 0
Xlf vdd2 0 lf vt2 hold2 vmid2 lpf
Cvt vt2 0 {cload}

* STEP ON OUT, PUMP IDLE
Vdd3 vdd3 0 {vdd}
Iib3 vdd3 ib3 {ib}
Vmid3 vmid3 0 {vdd/2}
Vout3 out3 0 PWL(0 {vdd/2} 5n {vdd/2} 5.1n {vdd/2+vstep} 200n {vdd/2+vstep} 200.1n {vdd/2}) AC 1
Xst vdd3 0 0 vdd3 0 vdd3 ib3 0 vmid3 out3 cp

.option method=trap

.control
op
let x = v(vdd1)
set vsup = "$&x"

* DC: UP AND DN CURRENTS, LEAKAGE, DUMP IN ONE-SIDED STATES
* Results go into shell variables because every op makes a new plot.
set worst = 0
set dump_worst = 0
foreach tag 25 50 75
  let x = 0.$tag*$vsup
  set vo = "$&x"
  alter Vout dc = $vo
  alter Vup1 dc = $vsup
  alter Vupb1 dc = 0
  alter Vdn1 dc = 0
  alter Vdnb1 dc = $vsup
  op
  let x = i(Vout)*1e6
  set iup = "$&x"
  let x = (v(xdc.dump) - $vo)*1e3
  set dump_up = "$&x"

  alter Vup1 dc = 0
  alter Vupb1 dc = $vsup
  alter Vdn1 dc = $vsup
  alter Vdnb1 dc = 0
  op
  let x = -i(Vout)*1e6
  set idn = "$&x"
  let x = (v(xdc.dump) - $vo)*1e3
  set dump_dn = "$&x"

  alter Vdn1 dc = 0
  alter Vdnb1 dc = $vsup
  op
  let leak = i(Vout)*1e9
  let idle = (v(xdc.dump) - $vo)*1e3
  let mis = 200*($iup - $idn)/($iup + $idn)
  if abs(mis) > $worst
    let x = abs(mis)
    set worst = "$&x"
  end
  let x = max(abs($dump_up), abs($dump_dn))
  if x > $dump_worst
    set dump_worst = "$&x"
  end
  echo "i_up_ua_$tag = $iup"
  echo "i_dn_ua_$tag = $idn"
  echo "mismatch_pct_$tag = $&mis"
  echo "leak_na_$tag = $&leak"
  echo "dump_idle_mv_$tag = $&idle"
  echo "dump_up_mv_$tag = $dump_up"
  echo "dump_dn_mv_$tag = $dump_dn"
end
echo "mismatch_pct_worst = $worst"
echo "dump_one_sided_mv_worst = $dump_worst"

* OUTPUT RANGE: OUT WHERE EACH SOURCE HAS FALLEN TO HALF ITS CURRENT AT VDD/2
alter Vup1 dc = $vsup
alter Vupb1 dc = 0
alter Vdn1 dc = 0
alter Vdnb1 dc = $vsup
dc Vout 0 $vsup 5m
let half = 0.5*i(Vout)[length(i(Vout))/2]
meas dc range_up_half_v when i(Vout)=half fall=last
alter Vup1 dc = 0
alter Vupb1 dc = $vsup
alter Vdn1 dc = $vsup
alter Vdnb1 dc = 0
dc Vout 0 $vsup 5m
let half = 0.5*i(Vout)[length(i(Vout))/2]
meas dc range_dn_half_v when i(Vout)=half fall=1
alter Vdn1 dc = 0
alter Vdnb1 dc = $vsup
alter Vout dc = 0.6

* TRANSIENT: NET CHARGE, POWER, HOLD
* vmid presets the filter through both hold switches, so one deck covers the three out levels.
foreach tag 50 25 75
  let x = 0.$tag*$vsup
  set vo = "$&x"
  alter Vmid2 dc = $vo
  tran 5p 50n 0 5p
  let q_cyc = 1
  let i_avg = 1
  let hold_hi = -1
  let hold_lo = 1
  meas tran q_cyc integ i(Vmeter) from=40n to=45n
  meas tran i_avg avg i(Vdd2) from=40n to=50n
  meas tran hold_hi max v(lf) from=1n to=10n
  meas tran hold_lo min v(lf) from=1n to=10n
  let hold_dev = max(abs(hold_hi - $vo), abs(hold_lo - $vo))*1e3
  let q_fc = q_cyc*1e15
  let p_mw = -i_avg*$vsup*1e3
  echo "q_net_fc_$tag = $&q_fc"
  echo "p_mw_$tag = $&p_mw"
  if $tag = 50
    echo "p_mw = $&p_mw"
  end
  echo "hold_dev_mv_$tag = $&hold_dev"
  let node_hi = 0
  let node_lo = 0
  foreach node sp sn dump g_upo g_upd g_dno g_dnd na nd nb1 nc1 holdb pgr vr rsp rsn cmil a_oc b_x1 b_y1 b_y2 b_tn
    let node_hi = max(node_hi, vecmax(v(xtr.$node)))
    let node_lo = min(node_lo, vecmin(v(xtr.$node)))
  end
  echo "v_node_max_v_$tag = $&node_hi"
  echo "v_node_min_v_$tag = $&node_lo"
  destroy all
end

* IDLE PUMP: OUT CAPACITANCE, STEP RESPONSE OF BOTH LOOPS, NODE VOLTAGES
ac lin 1 10meg 10meg
let c_out = -imag(i(Vout3))/(2*pi*10e6)*1e15
echo "c_out_ff = $&c_out"
tran 5p 400n 0 20p
let e_dump = v(xst.dump) - v(out3)
let e_vr = v(xst.vr) - v(out3)
let dump_late_max = 1
let dump_late_min = -1
let vr_late_max = 1
let vr_late_min = -1
let vr_off = 1
meas tran dump_late_max max e_dump from=25n to=40n
meas tran dump_late_min min e_dump from=25n to=40n
meas tran vr_late_max max e_vr from=150n to=200n
meas tran vr_late_min min e_vr from=150n to=200n
meas tran vr_off find e_vr at=195n
let ring_mv = (dump_late_max - dump_late_min)*1e3
let vr_ring_mv = (vr_late_max - vr_late_min)*1e3
let vr_off_mv = vr_off*1e3
echo "dump_ring_mv = $&ring_mv"
echo "vr_ring_mv = $&vr_ring_mv"
echo "vr_offset_mv = $&vr_off_mv"
foreach node nbf pgr pgf pbias dump sp sn vr rsp rsn
  let x = v(xst.$node)[0]
  echo "v_$node = $&x"
end
.endc
.end
