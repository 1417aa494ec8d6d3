.include header.spice
.include cells/div16_tspc.sp

.param tck=312.5p
.param trel={4*tck + 3*tck/4 + 15p}

* SUPPLY AND STIMULUS
Vsup vdd 0 {vdd}
Vss vss 0 0
Vck ck_src 0 PULSE(0 {vdd} 0 30p 30p {tck/2 - 30p} {tck})
Rck ck_src ck 100
Vrst rst_src 0 PULSE(0 {vdd} {trel - 20p} 40p 40p 1 2)
Rrst rst_src rst_n 100

* DEVICE UNDER TEST
Xdut vdd vss ck rst_n out div16_tspc

* PFD INPUT AND WIRE
Cpfd out vss 8f
Xw_out out vss cparasitic c=5f

.control
set periods = ( 312.5p 250p 2n )
set tags = ( "_3g2" "_4g" "_0g5" )
set nodes = ( ckn ckp g1 c1 rst run hold a1 b1 q1 x1 y1 z1 a2 b2 q2 x2 y2 z2 a3 b3 q3 x3 y3 z3 a4 b4 q4 x4 y4 z4 q4b )
let index = 0
foreach period $periods
  let index = index + 1
  set position = "$&index"
  set tag = $tags[$position]
  alterparam tck = $period
  reset
  let tck = $period
  let trel = 4*tck + 3*tck/4 + 15p
  let tstop = trel + 6.4*16*tck
  let tmax = tck/60
  tran 0.5p $&tstop 0 $&tmax

  let vs = vecmax(v(vdd))
  let vh = vs/2

  * OUTPUT CROSSINGS
  let r2 = -1
  let r3 = -1
  let r6 = -1
  let f2 = -1
  meas tran r2 WHEN v(out)=$&vh RISE=2 TD=$&trel
  meas tran r3 WHEN v(out)=$&vh RISE=3 TD=$&trel
  meas tran r6 WHEN v(out)=$&vh RISE=6 TD=$&trel
  meas tran f2 WHEN v(out)=$&vh FALL=2 TD=$&trel

  * TRIGGER CHAIN
  * Walk back from an out rise through the last rise of q4, q3, q2, q1 and c1 and the last fall of ck before it.
  * Each stage is far faster than its own clock period, so every step finds the edge that caused the next.
  let tq4 = -1
  let tq3 = -1
  let tq2 = -1
  let tq1 = -1
  let tc1 = -1
  let tedge = -1
  if r3 gt 0
    meas tran tq4 WHEN v(xdut.q4)=$&vh RISE=LAST FROM=$&trel TO=$&r3
  end
  if tq4 gt 0
    meas tran tq3 WHEN v(xdut.q3)=$&vh RISE=LAST FROM=$&trel TO=$&tq4
  end
  if tq3 gt 0
    meas tran tq2 WHEN v(xdut.q2)=$&vh RISE=LAST FROM=$&trel TO=$&tq3
  end
  if tq2 gt 0
    meas tran tq1 WHEN v(xdut.q1)=$&vh RISE=LAST FROM=$&trel TO=$&tq2
  end
  if tq1 gt 0
    meas tran tc1 WHEN v(xdut.c1)=$&vh RISE=LAST FROM=$&trel TO=$&tq1
  end
  if tc1 gt 0
    meas tran tedge WHEN v(ck)=$&vh FALL=LAST FROM=$&trel TO=$&tc1
  end

  let found = r2 gt 0 and r3 gt 0 and r6 gt 0 and f2 gt 0 and tedge gt 0
  let fout_mhz = 0
  let duty_pct = 0
  let delay_ps = 0
  let p_mw = 0
  let trise_ps = 0
  let ok = 0
  if found
    let fout_mhz = 4/(r6 - r2)/1e6
    let duty_pct = 100*(f2 - r2)/(r3 - r2)
    let delay_ps = (r3 - tedge)*1e12
    let vhi = -1
    let vlo = -1
    let iavg = 0
    let trise = -1
    meas tran vhi MAX v(out) FROM=$&r2 TO=$&r6
    meas tran vlo MIN v(out) FROM=$&r2 TO=$&r6
    meas tran iavg AVG i(vsup) FROM=$&r2 TO=$&r6
    meas tran trise TRIG v(out) VAL=$&vs*0.1 RISE=3 TD=$&trel TARG v(out) VAL=$&vs*0.9 RISE=3 TD=$&trel
    let p_mw = -iavg*vs*1e3
    let trise_ps = trise*1e12
    let swing_ok = vhi gt 0.95*vs and vlo lt 0.05*vs
    let rate_ok = abs(fout_mhz*1e6*16*tck - 1) lt 1e-3
    let duty_ok = duty_pct gt 40 and duty_pct lt 60
    let ok = swing_ok and rate_ok and duty_ok
  end
  echo "fout{$tag}_mhz = $&fout_mhz"
  echo "duty{$tag}_pct = $&duty_pct"
  echo "ok{$tag} = $&ok"

  if index eq 1
    * CK INPUT CHARGE
    let t0 = 60*tck - 5p
    let t1 = t0 + tck/2
    let qin = 0
    meas tran qin INTEG i(vck) FROM=$&t0 TO=$&t1
    let cin_ff = -qin/vs*1e15

    * NODE EXCURSIONS
    let vnode_max = 0
    let vnode_min = 0
    foreach node $nodes
      let top = vecmax(v(xdut.$node))
      let bottom = vecmin(v(xdut.$node))
      if top gt vnode_max
        let vnode_max = top
      end
      if bottom lt vnode_min
        let vnode_min = bottom
      end
    end

    echo "fout_mhz = $&fout_mhz"
    echo "duty_pct = $&duty_pct"
    echo "tck_to_out_ps = $&delay_ps"
    echo "trise_out_ps = $&trise_ps"
    echo "p_mw = $&p_mw"
    echo "cin_ck_ff = $&cin_ff"
    echo "vnode_max_v = $&vnode_max"
    echo "vnode_min_v = $&vnode_min"
  end
  if index eq 2
    echo "tck_to_out_4g_ps = $&delay_ps"
    echo "p_4g_mw = $&p_mw"
    echo "ok_4g_slow_hot = $&ok"
  end
end
.endc
.end
