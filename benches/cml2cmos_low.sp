.include header.spice
.include cells/cml2cmos.sp

.param freq=3.2g
.param vcm=0.6
.param vamp=0.075 $ 0.15 V pp each side, 0.3 V pp differential, the low end of the divider
.param rsrc=200

* SUPPLIES
Vddi vdd_i 0 {vdd}
Vddq vdd_q 0 {vdd}
Vddp vdd_p 0 {vdd}

* BIAS
Ibi vdd_i ib_i 10u
Ibq vdd_q ib_q 10u
Ibp vdd_p ib_p 10u

* CML I AND Q PAIRS
* Each side sits behind 200 ohm like the divider load resistor. Q starts a quarter period late, so neither pair kicks the coupling caps at t = 0.
Vsip sip 0 sin({vcm} {vamp} {freq} 0 0 0)
Vsin sin 0 sin({vcm} {-vamp} {freq} 0 0 0)
Vsqp sqp 0 sin({vcm} {vamp} {freq} {0.25/freq} 0 0)
Vsqn sqn 0 sin({vcm} {-vamp} {freq} {0.25/freq} 0 0)
Rip sip inp_i {rsrc}
Rin sin inn_i {rsrc}
Rqp sqp inp_q {rsrc}
Rqn sqn inn_q {rsrc}

* CONVERTERS
XI vdd_i 0 inp_i inn_i ib_i out_i outb_i cml2cmos
XQ vdd_q 0 inp_q inn_q ib_q out_q outb_q cml2cmos

* LOADS
* The I output also clocks the TSPC divider.
Cloi out_i 0 150f
Ctspc out_i 0 5f
Clbi outb_i 0 150f
Cloq out_q 0 150f
Clbq outb_q 0 150f

* INPUT CAPACITANCE PROBE
Vprobe inp_p 0 dc {vcm} ac 1
Vprobn inn_p 0 dc {vcm}
XP vdd_p 0 inp_p inn_p ib_p out_p outb_p cml2cmos
Clop out_p 0 150f
Clbp outb_p 0 150f

.option method=trap
.control
tran 1p 24n 0 1p

meas tran vsup avg v(vdd_i) from=1n to=2n
let vhalf = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
* The self-bias nodes settle in about 15 ns at slow_hot, so figures are taken from 20 ns.
let tstart = 20n
let ncyc = 10
let period = 1/3.2e9
let tstop = tstart + ncyc*period
let nfail = 0

* duty over ten cycles at every output
let duties = vector(4)
let index = 0
foreach node out_i outb_i out_q outb_q
  let high = 0
  let k = 1
  while k <= ncyc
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
  let dval = 100*high/(ncyc*period)
  let duties[index] = dval
  echo "duty_$node = $&dval"
  let index = index + 1
end
let duty_pct = duties[0]
let spread = abs(duties - 50)
let duty_err_pct = vecmax(spread)
echo "duty_pct = $&duty_pct"
echo "duty_err_pct = $&duty_err_pct"

* delay from input crossing to output crossing
* The delay is taken between T/4 and 5T/4 because a steady clock cannot tell whole periods apart.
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
let tpd_fall_ps = 1e12*(toif - tif)

* skew wrapped into half a period around the quarter-period spacing
let skew_rise = (toqr - toir) - (tqr - tir)
let skew_fall = (toqf - toif) - (tqf - tif)
let skew_rise = skew_rise - period*floor(skew_rise/period + 0.5)
let skew_fall = skew_fall - period*floor(skew_fall/period + 0.5)
let skew_ps = 1e12*skew_rise
if abs(skew_fall) > abs(skew_rise)
  let skew_ps = 1e12*skew_fall
end
echo "tpd_ps = $&tpd_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "skew_ps = $&skew_ps"

* edges at out_i
let t20 = -1
let t80 = -1
meas tran t20 when v(out_i)=$&v20 rise=1 td=$&tstart
meas tran t80 when v(out_i)=$&v80 rise=1 td=$&t20
let rise_ps = 1e12*(t80 - t20)
let t80f = -1
let t20f = -1
meas tran t80f when v(out_i)=$&v80 fall=1 td=$&tstart
meas tran t20f when v(out_i)=$&v20 fall=1 td=$&t80f
let fall_ps = 1e12*(t20f - t80f)
if t20 < 0 or t80 < 0 or t80f < 0 or t20f < 0
  let nfail = nfail + 1
end
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* power over whole cycles, loads included
meas tran ii avg i(vddi) from=$&tstart to=$&tstop
meas tran iq avg i(vddq) from=$&tstart to=$&tstop
let p_mw = -1e3*ii*vsup
let p_q_mw = -1e3*iq*vsup
echo "p_mw = $&p_mw"
echo "p_q_mw = $&p_q_mw"

* swing at the input pair gate
meas tran apmax max v(xi.gatep) from=$&tstart to=$&tstop
meas tran apmin min v(xi.gatep) from=$&tstart to=$&tstop
echo "gate_max_v = $&apmax"
echo "gate_min_v = $&apmin"

echo "failed_measurements = $&nfail"

* input capacitance
ac lin 1 3.2g 3.2g
let cin_ff = -1e15*imag(i(vprobe))/(2*pi*3.2e9)
echo "cin_ff = $&cin_ff"

.endc
.end
