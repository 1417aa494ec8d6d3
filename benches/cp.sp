.include header.spice
.include cells/cp.sp

* SUPPLIES AND BIAS
* Each pump has its own supply so the transient one can be metered alone.
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Iib1 vdd1 ib1 20u
Iib2 vdd2 ib2 20u
Vmid vmid 0 0.6

* DC PUMP, OUT HELD BY AN IDEAL SOURCE
Vup1 up1s 0 0
Vupb1 upb1s 0 {vdd}
Vdn1 dn1s 0 0
Vdnb1 dnb1s 0 {vdd}
Rup1 up1s up1 100
Rupb1 upb1s upb1 100
Rdn1 dn1s dn1 100
Rdnb1 dnb1s dnb1 100
Xdc vdd1 0 up1 upb1 dn1 dnb1 ib1 0 vmid out1 cp
Vout out1 0 0.6

* PUMP INTO THE LOOP FILTER
* up and dn overlap for 300 ps every 5 ns. hold is high until 10 ns, so the first two pulses must stay parked.
Vup2 up2s 0 PULSE(0 {vdd} 2n 40p 40p 260p 5n)
Vupb2 upb2s 0 PULSE({vdd} 0 2n 40p 40p 260p 5n)
Vdn2 dn2s 0 PULSE(0 {vdd} 2n 40p 40p 260p 5n)
Vdnb2 dnb2s 0 PULSE({vdd} 0 2n 40p 40p 260p 5n)
Vhold2 hold2s 0 PWL(0 {vdd} 10n {vdd} 10.04n 0)
Rup2 up2s up2 100
Rupb2 upb2s upb2 100
Rdn2 dn2s dn2 100
Rdnb2 dnb2s dnb2 100
Rhold2 hold2s hold2 100
Xtr vdd2 0 up2 upb2 dn2 dnb2 ib2 hold2 vmid out2 cp
Vmeter out2 lf 0
Rlf1 lf lf1 17k
Clf1 lf1 0 12.5p
Clf2 lf 0 0.3p
Rlf3 lf vtune 2k
Clf3 vtune 0 0.15p

.option method=trap

.control
* TRANSIENT: NET CHARGE AND POWER
* vmid presets the filter through the hold gate, so one deck covers the three out levels.
foreach tag 6 3 9
  alter Vmid dc = 0.$tag
  tran 5p 50n 0 5p
  let x = v(vdd2)[0]
  set vsup = "$&x"
  let q_cyc = 1
  let i_avg = 1
  let hold_hi = -1
  let hold_lo = 1
  meas tran q_cyc integ i(Vmeter) from=40n to=45n
  meas tran i_avg avg i(Vdd2) from=40n to=50n
  meas tran hold_hi max v(lf) from=1n to=10n
  meas tran hold_lo min v(lf) from=1n to=10n
  let hold_dev = max(abs(hold_hi - 0.$tag), abs(hold_lo - 0.$tag))*1e3
  let q_fc = q_cyc*1e15
  let p_mw = (-i_avg + 20e-6)*$vsup*1e3
  let dump_mv = (v(xtr.dump)[length(v(lf))-1] - v(lf)[length(v(lf))-1])*1e3
  echo "q_net_fc_0p$tag = $&q_fc"
  echo "p_mw_0p$tag = $&p_mw"
  if $tag = 6
    echo "p_mw = $&p_mw"
  end
  echo "hold_dev_mv_0p$tag = $&hold_dev"
  echo "dump_end_mv_0p$tag = $&dump_mv"
  let node_hi = 0
  let node_lo = 0
  foreach node sp sn dump g_upo g_upd g_dno g_dnd na nd nb1 nc1 holdb pgr vr rsp rsn cmil a_oc
    let node_hi = max(node_hi, vecmax(v(xtr.$node)))
    let node_lo = min(node_lo, vecmin(v(xtr.$node)))
  end
  echo "v_node_max_v_0p$tag = $&node_hi"
  echo "v_node_min_v_0p$tag = $&node_lo"
  destroy all
end
alter Vmid dc = 0.6

* DC: UP AND DN CURRENTS AND LEAKAGE
* Results go into shell variables because every op makes a new plot.
set worst = 0
foreach tag 3 6 9
  alter Vout dc = 0.$tag
  alter Vup1 dc = $vsup
  alter Vupb1 dc = 0
  alter Vdn1 dc = 0
  alter Vdnb1 dc = $vsup
  op
  let x = i(Vout)*1e6
  set iup = "$&x"
  let x = v(xdc.dump) - 0.$tag
  set dump_up = "$&x"

  alter Vup1 dc = 0
  alter Vupb1 dc = $vsup
  alter Vdn1 dc = $vsup
  alter Vdnb1 dc = 0
  op
  let x = -i(Vout)*1e6
  set idn = "$&x"
  let x = v(xdc.dump) - 0.$tag
  set dump_dn = "$&x"

  alter Vdn1 dc = 0
  alter Vdnb1 dc = $vsup
  op
  let leak = i(Vout)*1e9
  let idle = (v(xdc.dump) - 0.$tag)*1e3
  let mis = 200*($iup - $idn)/($iup + $idn)
  if abs(mis) > $worst
    let x = abs(mis)
    set worst = "$&x"
  end
  echo "i_up_ua_0p$tag = $iup"
  echo "i_dn_ua_0p$tag = $idn"
  echo "mismatch_pct_0p$tag = $&mis"
  echo "leak_na_0p$tag = $&leak"
  echo "dump_idle_mv_0p$tag = $&idle"
  echo "dump_up_v_0p$tag = $dump_up"
  echo "dump_dn_v_0p$tag = $dump_dn"
end
echo "mismatch_pct_worst = $worst"
.endc
.end
