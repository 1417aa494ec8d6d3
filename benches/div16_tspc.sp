* div16_tspc: division, speed, reset, presets, node stress and the real lane clock
.include header.spice
.include cells/div16_tspc.sp
.include cells/div2_cml.sp
.include cells/cml2cmos.sp

* CONDITIONS
* The clock is a PULSE from 0 to high*vdd behind rsrc, high for duty*tck at half level, with linear edges of tedge.
* invert starts it high, and preset starts the divider from its state-zero presets with rst_n high at t = 0.
* With chain = 1 the clock comes instead from div2_cml and cml2cmos, driven by a tank-like pair at ftank.
.param tck=312.5p high=1 duty=0.5 tedge=30p invert=0 tdelay=0 rsrc=100
.param trel={4*tck + 3*tck/4 + 15p} preset=0 tassert=1 trelease={tassert + 5n}
.param cpfd=8f cwire=5f
.param chain=0 ftank=6.4g vtank=0.3 ib_cml=20u ib_buf=10u
.csparam vdd={vdd}

* SUPPLIES
* The divider under test, its reset-held copy and the lane clock chain each have their own supply.
Vsup vdd 0 {vdd}
Vss vss 0 0
Vsupr vdd_r 0 {vdd}
Vsupc vdd_c 0 {vdd}

* CLOCK AND RESET
Vck ck_src 0 PULSE({invert*high*vdd} {(1-invert)*high*vdd} {tdelay} {tedge} {tedge} {duty*tck - tedge} {tck})
Rck ck_src ck {rsrc + chain*1e12}
Vrst rst_src 0 PWL(0 {preset*vdd} {trel - 20p} {preset*vdd} {trel + 20p} {vdd} {tassert - 20p} {vdd}
+ {tassert + 20p} 0 {trelease - 20p} 0 {trelease + 20p} {vdd})
Rrst rst_src rst_n 100

* DEVICE UNDER TEST
Xdut vdd vss ck rst_n out div16_tspc
Cpfd out vss {cpfd}
Xw_out out vss cparasitic c={cwire}

* STATE ZERO
* Reset clears the same state, so the presets hold for every case.
.ic v(xdut.q1)=0 v(xdut.q2)=0 v(xdut.q3)=0 v(xdut.q4)=0 v(xdut.a1)=0 v(xdut.a2)={vdd} v(xdut.a3)={vdd} v(xdut.a4)={vdd}
.ic v(xdut.b1)={vdd} v(xdut.b2)={vdd} v(xdut.b3)={vdd} v(xdut.b4)={vdd}
.ic v(xdut.x1)={vdd} v(xdut.x2)={vdd} v(xdut.x3)={vdd} v(xdut.x4)={vdd}

* RESET-HELD COPY
* The dummy on the Q lane has rst_n tied low, and sees the same clock here.
Vckr ckr_src 0 PULSE({invert*high*vdd} {(1-invert)*high*vdd} {tdelay} {tedge} {tedge} {duty*tck - tedge} {tck})
Rckr ckr_src ckr {rsrc + chain*1e12}
Xheld vdd_r vss ckr vss out_held div16_tspc
Cheld out_held vss {cpfd}

* LANE CLOCK CHAIN
* Tank-like pair behind 50 ohm into the divider's own coupling, both lane buffers with their 150 fF,
* the I lane into the divider under test and the Q lane into a reset-held dummy.
Vtp tp_src 0 sin(0.6 {chain*vtank} {ftank} 0 0 0)
Vtn tn_src 0 sin(0.6 {chain*vtank} {ftank} 0 0 180)
Rtp tp_src tank_p 50
Rtn tn_src tank_n 50
Icml vdd_c ib_cml {ib_cml}
Ibi vdd_c ib_bi {ib_buf}
Ibq vdd_c ib_bq {ib_buf}
Xcml vdd_c vss tank_p tank_n ib_cml ip in qp qn div2_cml
Xbufi vdd_c vss ip in ib_bi lane_i laneb_i cml2cmos
Xbufq vdd_c vss qp qn ib_bq lane_q laneb_q cml2cmos
Xwip ip vss cparasitic c=5f
Xwin in vss cparasitic c=5f
Xwqp qp vss cparasitic c=5f
Xwqn qn vss cparasitic c=5f
Cli lane_i vss 150f
Clib laneb_i vss 150f
Clq lane_q vss 150f
Clqb laneb_q vss 150f
Xwli lane_i vss cparasitic c=5f
Xwlq lane_q vss cparasitic c=5f
Rlane lane_i ck {1e12 - chain*(1e12 - 1m)}
Xdummy vdd_c vss lane_q vss out_dummy div16_tspc

.option method=trap
* A 1 Tohm shunt on every node lets the operating point converge with the idle lane buffers at mid-rail.
.option rshunt=1e12
.control
* Both ends of every terminal pair of every device in the cell, listed from its netlist.
* Regenerate both lists whenever a device or net changes.
set first = ( ck ck ck out out out rst_n rst_n rst_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss xdut.a1 xdut.a1 xdut.a1 xdut.a1 xdut.a1 xdut.a2 xdut.a2 xdut.a2 xdut.a2 xdut.a2 xdut.a3 xdut.a3 xdut.a3 xdut.a3 xdut.a3 xdut.a4 xdut.a4 xdut.a4 xdut.a4 xdut.a4 xdut.b1 xdut.b1 xdut.b1 xdut.b1 xdut.b2 xdut.b2 xdut.b2 xdut.b2 xdut.b3 xdut.b3 xdut.b3 xdut.b3 xdut.b4 xdut.b4 xdut.b4 xdut.b4 xdut.c1 xdut.c1 xdut.c1 xdut.c1 xdut.c1 xdut.c1 xdut.c1 xdut.ckn xdut.ckn xdut.ckn1 xdut.ckp xdut.g1 xdut.hold xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q2 xdut.q2 xdut.q2 xdut.q2 xdut.q2 xdut.q2 xdut.q2 xdut.q3 xdut.q3 xdut.q3 xdut.q3 xdut.q3 xdut.q3 xdut.q3 xdut.q4 xdut.q4 xdut.q4 xdut.q4 xdut.rst xdut.xout.q4b xdut.xout.q4c )
set second = ( vdd vss xdut.ckn1 vdd vss xdut.xout.q4d vdd vss xdut.rst xdut.a1 xdut.a2 xdut.a3 xdut.a4 xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.c1 xdut.ckn xdut.ckn1 xdut.ckp xdut.ckp1 xdut.g1 xdut.hold xdut.q1 xdut.q2 xdut.q3 xdut.q4 xdut.rst xdut.run xdut.x1 xdut.x2 xdut.x3 xdut.x4 xdut.xout.q4b xdut.xout.q4c xdut.xout.q4d xdut.y1 xdut.y2 xdut.y3 xdut.y4 xdut.a1 xdut.a2 xdut.a3 xdut.a4 xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.c1 xdut.ckn xdut.ckn1 xdut.ckp xdut.ckp1 xdut.hold xdut.q1 xdut.q2 xdut.q3 xdut.q4 xdut.rst xdut.run xdut.x1 xdut.x2 xdut.x3 xdut.x4 xdut.xout.q4b xdut.xout.q4c xdut.xout.q4d xdut.y1 xdut.y2 xdut.y3 xdut.y4 xdut.z1 xdut.z2 xdut.z3 xdut.z4 xdut.b1 xdut.c1 xdut.q1 xdut.x1 xdut.y1 xdut.b2 xdut.q1 xdut.q2 xdut.x2 xdut.y2 xdut.b3 xdut.q2 xdut.q3 xdut.x3 xdut.y3 xdut.b4 xdut.q3 xdut.q4 xdut.x4 xdut.y4 xdut.c1 xdut.q1 xdut.y1 xdut.z1 xdut.q1 xdut.q2 xdut.y2 xdut.z2 xdut.q2 xdut.q3 xdut.y3 xdut.z3 xdut.q3 xdut.q4 xdut.y4 xdut.z4 xdut.ckp xdut.g1 xdut.hold xdut.q1 xdut.x1 xdut.y1 xdut.z1 xdut.ckp xdut.ckp1 xdut.ckp1 xdut.g1 xdut.hold xdut.run xdut.q2 xdut.rst xdut.x1 xdut.x2 xdut.y2 xdut.z1 xdut.z2 xdut.q3 xdut.rst xdut.x2 xdut.x3 xdut.y3 xdut.z2 xdut.z3 xdut.q4 xdut.rst xdut.x3 xdut.x4 xdut.y4 xdut.z3 xdut.z4 xdut.rst xdut.x4 xdut.xout.q4b xdut.z4 xdut.run xdut.xout.q4c xdut.xout.q4d )
set count = 153

* CASES
* tck, clock high level as a fraction of vdd, duty, edge, inverted start, start delay, preset start, chain, tank frequency
set c_tck = ( 312.5p 250p 277.8p 2n 312.5p 312.5p 312.5p 312.5p 344.8p 277.8p )
set c_high = ( 1 1 1 1 0.91 0.91 1 1 1 1 )
set c_duty = ( 0.5 0.5 0.5 0.5 0.46 0.54 0.5 0.5 0.5 0.5 )
set c_edge = ( 30p 30p 30p 30p 125p 125p 30p 30p 30p 30p )
set c_invert = ( 0 0 0 0 0 0 0 1 0 0 )
set c_delay = ( 0 0 0 0 0 0 78p 78p 0 0 )
set c_preset = ( 0 0 0 0 0 0 1 1 0 0 )
set c_chain = ( 0 0 0 0 0 0 0 0 1 1 )
set c_ftank = ( 6.4g 6.4g 6.4g 6.4g 6.4g 6.4g 6.4g 6.4g 5.8g 7.2g )
set c_tag = ( _3g2 _4g _3g6 _0g5 _lane46 _lane54 _ic_low _ic_high _chain_5g8 _chain_7g2 )
set failures = 0

* The lane chain runs from the bias cell's own current at each corner, picked by the supply.
set ib_cml_value = 20u
set ib_buf_value = 10u
if vdd < 1.17
  set ib_cml_value = 17.6u
  set ib_buf_value = 8.8u
end
if vdd > 1.23
  set ib_cml_value = 22.2u
  set ib_buf_value = 11.1u
end
alterparam ib_cml = $ib_cml_value
alterparam ib_buf = $ib_buf_value

* The lane chain cases run at slow_hot and fast_cold, the two corners that bound its swing and speed.
set ncases = 10
if (vdd > 1.17) and (vdd < 1.23)
  set ncases = 8
end
foreach n 1 2 3 4 5 6 7 8 9 10
  if $n > $ncases
    break
  end
  set tag = $c_tag[$n]
  alterparam tck = $c_tck[$n]
  alterparam high = $c_high[$n]
  alterparam duty = $c_duty[$n]
  alterparam tedge = $c_edge[$n]
  alterparam invert = $c_invert[$n]
  alterparam tdelay = $c_delay[$n]
  alterparam preset = $c_preset[$n]
  alterparam chain = $c_chain[$n]
  alterparam ftank = $c_ftank[$n]

  * RUN TIMES
  * Values that must outlive the run are kept as shell variables.
  let tck = $c_tck[$n]
  let trel = 4*tck + 3*tck/4 + 15p
  if $c_chain[$n] = 1
    let trel = 20n
    alterparam trel = 20n
  end
  if $c_preset[$n] = 1
    let trel = 0
  end
  let tassert = 1
  if $n = 1
    let tassert = trel + 119.25*tck + 85p
  end
  alterparam tassert = $&tassert
  let tstop = trel + 7.5*16*tck
  if $n = 1
    let tstop = tassert + 5n + 5*16*tck
  end
  let tmax = tck/60
  if $c_chain[$n] = 1
    let tmax = 1/(60*$c_ftank[$n])
  end
  set trel_value = "$&trel"
  set tassert_value = "$&tassert"
  set tstop_value = "$&tstop"
  set tmax_value = "$&tmax"
  reset
  tran 0.5p $tstop_value 0 $tmax_value

  let vs = vecmax(v(vdd))
  let vh = vs/2
  let tck = $c_tck[$n]
  let trel = $trel_value
  let tassert = $tassert_value
  let tstop = $tstop_value
  let chain = $c_chain[$n]
  let preset = $c_preset[$n]
  let nrise = 6
  let nfail = 0

  * OUTPUT PERIODS
  * The first output period after release is timed by the release itself, so rises are counted from the second.
  let rises = vector(nrise)
  let k = 0
  while k < nrise
    let rk = -1
    let kk = k + 2
    if preset > 0.5
      let kk = k + 1
    end
    meas tran rk when v(out)=$&vh rise=$&kk td=$&trel
    let rises[k] = rk
    if rk < 0
      let nfail = nfail + 1
    end
    let k = k + 1
  end
  let ok = 0
  let fout = 0
  let duty_out = 0
  if nfail = 0
    let fout = (nrise - 1)/(rises[nrise - 1] - rises[0])/1e6
    let ok = 1
    let k = 1
    while k < nrise
      if abs((rises[k] - rises[k - 1])/tck - 16) > 0.25
        let ok = 0
      end
      let k = k + 1
    end
    let first = rises[0]
    let last = rises[nrise - 1]
    let vhi = -1
    let vlo = -1
    let tf = -1
    meas tran vhi max v(out) from=$&first to=$&last
    meas tran vlo min v(out) from=$&first to=$&last
    meas tran tf when v(out)=$&vh fall=1 td=$&first
    if vhi < 0.95*vs or vlo > 0.05*vs or vlo < -1
      let ok = 0
    end
    let duty_out = 100*(tf - first)/(rises[1] - rises[0])
  end
  echo "ok{$tag} = $&ok"
  echo "fout{$tag}_mhz = $&fout"
  echo "duty{$tag}_pct = $&duty_out"

  * NODE STRESS
  let worst = 0
  let pair = 0
  while pair < $count
    let pair = pair + 1
    set position = "$&pair"
    set a = $first[$position]
    set b = $second[$position]
    let swing = vecmax(abs(v($a) - v($b)))
    if swing > worst
      let worst = swing
      set worst_pair = "$a $b"
    end
  end
  echo "worst pair{$tag}: $worst_pair"
  echo "vpair{$tag}_v = $&worst"

  if $n = 1
    * DELAY, EDGE, POWER AND INPUT CHARGE AT 3.2 GHZ
    * Walk back from an out rise through the last rise of q4, q3, q2, q1 and c1 and the last fall of ck.
    let r3 = rises[1]
    let tq4 = -1
    let tq3 = -1
    let tq2 = -1
    let tq1 = -1
    let tc1 = -1
    let tedge_ck = -1
    meas tran tq4 when v(xdut.q4)=$&vh rise=last from=$&trel to=$&r3
    if tq4 > 0
      meas tran tq3 when v(xdut.q3)=$&vh rise=last from=$&trel to=$&tq4
    end
    if tq3 > 0
      meas tran tq2 when v(xdut.q2)=$&vh rise=last from=$&trel to=$&tq3
    end
    if tq2 > 0
      meas tran tq1 when v(xdut.q1)=$&vh rise=last from=$&trel to=$&tq2
    end
    if tq1 > 0
      meas tran tc1 when v(xdut.c1)=$&vh rise=last from=$&trel to=$&tq1
    end
    if tc1 > 0
      meas tran tedge_ck when v(ck)=$&vh fall=last from=$&trel to=$&tc1
    end
    if tedge_ck < 0
      let nfail = nfail + 1
    end
    let tck_to_out_ps = (r3 - tedge_ck)*1e12
    let trise = -1
    let t10 = 0.1*vs
    let t90 = 0.9*vs
    meas tran trise trig v(out) val=$&t10 rise=3 td=$&trel targ v(out) val=$&t90 rise=3 td=$&trel
    let trise_out_ps = trise*1e12
    let first = rises[0]
    let last = rises[nrise - 1]
    let iavg = 1
    let iheld = 1
    meas tran iavg avg i(vsup) from=$&first to=$&last
    meas tran iheld avg i(vsupr) from=$&first to=$&last
    let p_mw = -iavg*vs*1e3
    let p_held_mw = -iheld*vs*1e3
    * The charge is taken over the half period that starts at a rising edge of ck.
    let t0 = tck*floor(first/tck + 1) - 5p
    let t1 = t0 + tck/2
    let qin = 0
    meas tran qin integ i(vck) from=$&t0 to=$&t1
    let cin_ck_ff = -qin/vs*1e15
    let qheld = 0
    meas tran qheld integ i(vckr) from=$&t0 to=$&t1
    let cin_held_ff = -qheld/vs*1e15
    echo "tck_to_out_ps = $&tck_to_out_ps"
    echo "trise_out_ps = $&trise_out_ps"
    echo "p_mw = $&p_mw"
    echo "p_held_mw = $&p_held_mw"
    echo "cin_ck_ff = $&cin_ck_ff"
    echo "cin_held_ff = $&cin_held_ff"

    * RESET WHILE RUNNING
    * The assert lands while out is high. The four stages must then stay clear and restart dividing by 16.
    let vout_at = -1
    let tfall = -1
    meas tran vout_at find v(out) at=$&tassert
    meas tran tfall when v(out)=$&vh fall=1 td=$&tassert
    let trst_to_out_ps = (tfall - tassert)*1e12
    let trelease = tassert + 5n
    let th0 = tassert + 1n
    let held = 0
    foreach node q1 q2 q3 q4
      let peak = -1
      meas tran peak max v(xdut.$node) from=$&th0 to=$&trelease
      if peak < 0.1*vs and peak > -1
        let held = held + 1
      end
    end
    let s1 = -1
    let s2 = -1
    let s3 = -1
    meas tran s2 when v(out)=$&vh rise=2 td=$&trelease
    meas tran s3 when v(out)=$&vh rise=3 td=$&trelease
    let restart_period_tck = (s3 - s2)/tck
    let rst_hold_ok = vout_at gt 0.9*vs and tfall gt 0 and held eq 4 and s2 gt 0 and s3 gt 0
    let rst_hold_ok = rst_hold_ok and abs(restart_period_tck - 16) lt 0.01
    echo "trst_to_out_ps = $&trst_to_out_ps"
    echo "restart_period_tck = $&restart_period_tck"
    echo "rst_hold_ok = $&rst_hold_ok"
    let peak_held = -1
    meas tran peak_held max v(out_held) from=2n to=$&tstop
    echo "out_held_peak_v = $&peak_held"
  end

  if $n = 2
    echo "ok_4g_slow_hot = $&ok"
  end

  if ($n = 5) or ($n = 6)
    * CLOCK GATE OUTPUT
    let tc = tstop - 8*tck
    let c1r = -1
    let c1f = -1
    meas tran c1r when v(xdut.c1)=$&vh rise=1 td=$&tc
    meas tran c1f when v(xdut.c1)=$&vh fall=1 td=$&c1r
    let c1_duty = 100*(c1f - c1r)/tck
    echo "c1_duty{$tag}_pct = $&c1_duty"
  end

  if ($n = 7) or ($n = 8)
    * FIRST EDGE FROM THE PRESETS
    * out must stay low until the first fall of ck and then rise on it.
    let fall1 = -1
    let glitch = -1
    meas tran fall1 when v(ck)=$&vh fall=1
    meas tran glitch max v(out) from=0 to=$&fall1
    let first_rise_ps = (rises[0] - fall1)*1e12
    let ic_ok = ok and fall1 gt 0 and rises[0] gt fall1 and glitch lt 0.1*vs and glitch gt -1
    echo "first_rise{$tag}_ps = $&first_rise_ps"
    echo "ok_preset{$tag} = $&ic_ok"
  end

  if chain > 0.5
    * LANE CLOCK AS THE DIVIDER SEES IT
    let first = rises[0]
    let last = rises[nrise - 1]
    let lhi = -1
    let llo = -1
    meas tran lhi max v(ck) from=$&first to=$&last
    meas tran llo min v(ck) from=$&first to=$&last
    let lr = -1
    let lf = -1
    let lr2 = -1
    meas tran lr when v(ck)=$&vh rise=1 td=$&first
    meas tran lf when v(ck)=$&vh fall=1 td=$&lr
    meas tran lr2 when v(ck)=$&vh rise=1 td=$&lf
    let lane_duty = 100*(lf - lr)/(lr2 - lr)
    let lane_ghz = 1e-9/(lr2 - lr)
    echo "lane_high{$tag}_v = $&lhi"
    echo "lane_low{$tag}_v = $&llo"
    echo "lane_duty{$tag}_pct = $&lane_duty"
    echo "lane{$tag}_ghz = $&lane_ghz"
  end

  let total = $failures + nfail
  set failures = "$&total"
end
echo "failures = $failures"
.endc
.end
