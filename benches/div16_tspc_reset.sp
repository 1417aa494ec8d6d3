.include header.spice
.include cells/div16_tspc.sp

.param tck=312.5p
.param tassert={44*tck + 100p}
.param trelease={tassert + 5n}

* SUPPLY AND STIMULUS
Vsup vdd 0 {vdd}
Vss vss 0 0
Vck ck_src 0 PULSE(0 {vdd} 0 30p 30p {tck/2 - 30p} {tck})
Rck ck_src ck 100
Vrst rst_src 0 PWL(0 0 {5*tck - 20p} 0 {5*tck + 20p} {vdd} {tassert - 20p} {vdd} {tassert + 20p} 0
+ {trelease - 20p} 0 {trelease + 20p} {vdd})
Rrst rst_src rst_n 100

* DEVICE UNDER TEST
Xdut vdd vss ck rst_n out div16_tspc

* PFD INPUT AND WIRE
Cpfd out vss 8f
Xw_out out vss cparasitic c=5f

.control
let tck = 312.5p
let tassert = 44*tck + 100p
let trelease = tassert + 5n
let tstop = trelease + 13n
tran 0.5p $&tstop 0 5p
let vs = vecmax(v(vdd))
let vh = vs/2

* ASSERT WHILE OUT IS HIGH
* Out is high for 8 of every 16 tck after the release at 5 tck, and the assert at 44 tck lands in such a phase at every corner.
let tfall = -1
let vout_high = -1
meas tran vout_high FIND v(out) AT=$&tassert
meas tran tfall WHEN v(out)=$&vh FALL=1 TD=$&tassert
let trst_to_out_ps = (tfall - tassert)*1e12

* HOLD
let t0 = tassert + 1n
let held = 0
foreach node q1 q2 q3 q4
  let peak = -1
  meas tran peak MAX v(xdut.$node) FROM=$&t0 TO=$&trelease
  if peak lt 0.1*vs and peak gt -1
    let held = held + 1
  end
end
let out_peak = -1
meas tran out_peak MAX v(out) FROM=$&t0 TO=$&trelease

* RESTART
* The first rise after release is timed by the release itself, so the period is taken from the next two.
let r1 = -1
let r2 = -1
let r3 = -1
meas tran r1 WHEN v(out)=$&vh RISE=1 TD=$&trelease
meas tran r2 WHEN v(out)=$&vh RISE=2 TD=$&trelease
meas tran r3 WHEN v(out)=$&vh RISE=3 TD=$&trelease
let restart_period_tck = (r3 - r2)/tck

let ok = vout_high gt 0.9*vs and tfall gt 0 and held eq 4 and out_peak lt 0.05*vs and out_peak gt -1
let ok = ok and r1 gt 0 and r2 gt 0 and r3 gt 0 and abs(restart_period_tck - 16) lt 0.01
echo "trst_to_out_ps = $&trst_to_out_ps"
echo "rst_out_peak_v = $&out_peak"
echo "rst_stages_held = $&held"
echo "restart_period_tck = $&restart_period_tck"
echo "rst_hold_ok = $&ok"
.endc
.end
