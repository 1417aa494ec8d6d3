* cml2cmos: duty, I/Q skew, delay, edges, power and input capacitance of the lane buffers
.include header.spice
.include cells/cml2cmos.sp
.include cells/div16_tspc.sp

* CONDITIONS
* vamp is the sine amplitude on each side, so the differential input is 4*vamp peak to peak.
* ib is each buffer's own share of the bias cell's ib_buf.
.param freq=3.2g vcm=0.8 vamp=0.1 rsrc=200
.param ib=10u
.param cload=150f cwire=5f
.param low_vamp=0.075 low_vcm=0.6 low_ib=8.8u
.param tsettle=20n ncycles=10
.csparam freq={freq} tsettle={tsettle} ncycles={ncycles} low_vamp={low_vamp} low_vcm={low_vcm} low_ib={low_ib}

* SUPPLIES
* The dividers and the probe buffer have their own supplies, so p_mw is the I buffer and its lane loads alone.
Vddi vdd_i 0 {vdd}
Vddq vdd_q 0 {vdd}
Vddp vdd_p 0 {vdd}
Vddd vdd_d 0 {vdd}

* BIAS
Ibi vdd_i ib_i {ib}
Ibq vdd_q ib_q {ib}
Ibp vdd_p ib_p {ib}

* CML I AND Q PAIRS
* Each side sits behind rsrc like the divider's load resistor. Q starts a quarter period late,
* so neither pair kicks the coupling caps at t = 0.
Vsip sip 0 sin({vcm} {vamp} {freq} 0 0 0)
Vsin sin 0 sin({vcm} {-vamp} {freq} 0 0 0)
Vsqp sqp 0 sin({vcm} {vamp} {freq} {0.25/freq} 0 0)
Vsqn sqn 0 sin({vcm} {-vamp} {freq} {0.25/freq} 0 0)
Rip sip inp_i {rsrc}
Rin sin inn_i {rsrc}
Rqp sqp inp_q {rsrc}
Rqn sqn inn_q {rsrc}

* BUFFERS
XI vdd_i 0 inp_i inn_i ib_i out_i outb_i cml2cmos
XQ vdd_q 0 inp_q inn_q ib_q out_q outb_q cml2cmos

* LANE LOADS
Cloi out_i 0 {cload}
Clbi outb_i 0 {cload}
Cloq out_q 0 {cload}
Clbq outb_q 0 {cload}
Xwoi out_i 0 cparasitic c={cwire}
Xwoq out_q 0 cparasitic c={cwire}

* FEEDBACK DIVIDER ON I, DUMMY IN RESET ON Q
Vrst rst_n 0 {vdd}
Xfb vdd_d 0 out_i rst_n fb div16_tspc
Xdummy vdd_d 0 out_q 0 fb_dummy div16_tspc
Cfb fb 0 15f

* INPUT CAPACITANCE PROBE
* Driven differentially, as the divider drives the buffer.
Vprobe inp_p 0 dc {vcm} ac 1
Vprobn inn_p 0 dc {vcm} ac 1 180
XP vdd_p 0 inp_p inn_p ib_p out_p outb_p cml2cmos
Clop out_p 0 {cload}
Clbp outb_p 0 {cload}

.option method=trap
* A 1 Tohm shunt on every node lets the operating point converge with the divider's clock at mid-rail.
.option rshunt=1e12
.control
* INPUT CAPACITANCE
op
ac lin 1 $&freq $&freq
let cin_ff = -1e15*imag(i(vprobe))/(2*pi*freq)
echo "cin_ff = $&cin_ff"

* CASES
* The nominal case uses the .param values, _lowbias the low bias current, and _low the low bias current
* with the smallest input at the lowest common mode.
set failures = 0
foreach case 1 2 3
  set tag = ""
  if $case = 2
    set tag = "_lowbias"
    alterparam ib = $&low_ib
  end
  if $case = 3
    set tag = "_low"
    alterparam vamp = $&low_vamp
    alterparam vcm = $&low_vcm
  end
  reset
  let tstop = tsettle + (ncycles + 2)/freq
  tran 1p $&tstop 0 2p

  let period = 1/freq
  let tstart = tsettle
  let vsup = v(vdd_i)[0]
  let vhalf = vsup/2
  let v20 = 0.2*vsup
  let v80 = 0.8*vsup
  let tend = tstart + ncycles*period
  let nfail = 0

  * DUTY OVER WHOLE CYCLES AT EVERY OUTPUT
  let duties = vector(4)
  let index = 0
  foreach node out_i outb_i out_q outb_q
    let high = 0
    let k = 1
    while k <= ncycles
      let tr = -1
      let tf = -1
      meas tran tr when v($node)=$&vhalf rise=$&k td=$&tstart
      if tr > 0
        meas tran tf when v($node)=$&vhalf fall=1 td=$&tr
      end
      if tr < 0 or tf < 0
        let nfail = nfail + 1
      end
      let high = high + tf - tr
      let k = k + 1
    end
    let duties[index] = 100*high/(ncycles*period)
    let index = index + 1
  end
  let duty_pct = duties[0]
  let duty_err_pct = vecmax(abs(duties - 50))
  let duty_outb = duties[1]
  let duty_q = duties[2]
  let duty_qb = duties[3]
  echo "duty{$tag}_pct = $&duty_pct"
  echo "duty_outb{$tag}_pct = $&duty_outb"
  echo "duty_q{$tag}_pct = $&duty_q"
  echo "duty_qb{$tag}_pct = $&duty_qb"
  echo "duty_err{$tag}_pct = $&duty_err_pct"

  * DELAY AND I/Q SKEW
  * The output crossing is taken between T/4 and 5T/4 after the input crossing, because a steady clock
  * can't tell whole periods apart, and the skew is wrapped into half a period.
  let vdi = v(inp_i) - v(inn_i)
  let vdq = v(inp_q) - v(inn_q)
  let tir = -1
  let tif = -1
  let tqr = -1
  let tqf = -1
  meas tran tir when vdi=0 rise=1 td=$&tstart
  meas tran tif when vdi=0 fall=1 td=$&tir
  meas tran tqr when vdq=0 rise=1 td=$&tir
  meas tran tqf when vdq=0 fall=1 td=$&tqr
  let wir = tir + period/4
  let wif = tif + period/4
  let toir = -1
  let toif = -1
  let toqr = -1
  let toqf = -1
  meas tran toir when v(out_i)=$&vhalf rise=1 td=$&wir
  meas tran toif when v(out_i)=$&vhalf fall=1 td=$&wif
  meas tran toqr when v(out_q)=$&vhalf rise=1 td=$&toir
  meas tran toqf when v(out_q)=$&vhalf fall=1 td=$&toif
  if tir < 0 or tif < 0 or tqr < 0 or tqf < 0 or toir < 0 or toif < 0 or toqr < 0 or toqf < 0
    let nfail = nfail + 1
  end
  let tpd_ps = 1e12*(toir - tir)
  let skew_rise = (toqr - toir) - (tqr - tir)
  let skew_fall = (toqf - toif) - (tqf - tif)
  let skew_rise = skew_rise - period*floor(skew_rise/period + 0.5)
  let skew_fall = skew_fall - period*floor(skew_fall/period + 0.5)
  let skew_ps = 1e12*skew_rise
  if abs(skew_fall) > abs(skew_rise)
    let skew_ps = 1e12*skew_fall
  end
  echo "tpd{$tag}_ps = $&tpd_ps"
  echo "skew{$tag}_ps = $&skew_ps"

  * EDGES AT OUT_I
  let t20 = -1
  let t80 = -1
  let t80f = -1
  let t20f = -1
  meas tran t20 when v(out_i)=$&v20 rise=1 td=$&tstart
  meas tran t80 when v(out_i)=$&v80 rise=1 td=$&t20
  meas tran t80f when v(out_i)=$&v80 fall=1 td=$&tstart
  meas tran t20f when v(out_i)=$&v20 fall=1 td=$&t80f
  if t20 < 0 or t80 < 0 or t80f < 0 or t20f < 0
    let nfail = nfail + 1
  end
  let rise_ps = 1e12*(t80 - t20)
  let fall_ps = 1e12*(t20f - t80f)
  echo "rise{$tag}_ps = $&rise_ps"
  echo "fall{$tag}_ps = $&fall_ps"

  * POWER OF THE I BUFFER WITH ITS LANE LOADS
  let ii = 1
  meas tran ii avg i(vddi) from=$&tstart to=$&tend
  if ii > 0.5
    let nfail = nfail + 1
  end
  let p_mw = -1e3*ii*vsup
  echo "p{$tag}_mw = $&p_mw"

  * TERMINAL VOLTAGE
  * Largest excursion of any node of the I buffer against the opposite rail.
  let vpeak = 0
  foreach node inp_i inn_i xi.inip xi.inin xi.taili xi.gatep xi.gaten xi.tail xi.ampp xi.ampn xi.ap xi.an xi.bp xi.bn xi.cp xi.cn xi.dp xi.dn xi.ep xi.en out_i outb_i
    let top = vecmax(v($node))
    let bottom = vecmin(v($node))
    if top > vpeak
      let vpeak = top
    end
    if vsup - bottom > vpeak
      let vpeak = vsup - bottom
    end
  end
  echo "vpeak{$tag}_v = $&vpeak"

  let total = $failures + nfail
  set failures = "$&total"
end
echo "failures = $failures"
.endc
.end
