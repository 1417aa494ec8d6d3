.include header.spice
.include cells/div16_tspc.sp

.param tck=312.5p

* SUPPLY AND STIMULUS
* Copy low starts with ck low and copy high with ck high, the two phases a loop testbench can meet at t = 0.
Vsup vdd 0 {vdd}
Vss vss 0 0
Vrst rst_n 0 {vdd}
Vck_low ck_low_src 0 PULSE(0 {vdd} {tck/4} 30p 30p {tck/2 - 30p} {tck})
Rck_low ck_low_src ck_low 100
Vck_high ck_high_src 0 PULSE({vdd} 0 {tck/4} 30p 30p {tck/2 - 30p} {tck})
Rck_high ck_high_src ck_high 100

* DEVICES UNDER TEST
Xlow vdd vss ck_low rst_n out_low div16_tspc
Xhigh vdd vss ck_high rst_n out_high div16_tspc
Cpfd_low out_low vss 8f
Xw_low out_low vss cparasitic c=5f
Cpfd_high out_high vss 8f
Xw_high out_high vss cparasitic c=5f

* STATE ZERO
.ic v(xlow.q1)=0 v(xlow.q2)=0 v(xlow.q3)=0 v(xlow.q4)=0
.ic v(xlow.a1)=0 v(xlow.a2)={vdd} v(xlow.a3)={vdd} v(xlow.a4)={vdd}
.ic v(xlow.b1)={vdd} v(xlow.b2)={vdd} v(xlow.b3)={vdd} v(xlow.b4)={vdd}
.ic v(xlow.x1)={vdd} v(xlow.x2)={vdd} v(xlow.x3)={vdd} v(xlow.x4)={vdd}
.ic v(xhigh.q1)=0 v(xhigh.q2)=0 v(xhigh.q3)=0 v(xhigh.q4)=0
.ic v(xhigh.a1)=0 v(xhigh.a2)={vdd} v(xhigh.a3)={vdd} v(xhigh.a4)={vdd}
.ic v(xhigh.b1)={vdd} v(xhigh.b2)={vdd} v(xhigh.b3)={vdd} v(xhigh.b4)={vdd}
.ic v(xhigh.x1)={vdd} v(xhigh.x2)={vdd} v(xhigh.x3)={vdd} v(xhigh.x4)={vdd}

.control
let tck = 312.5p
tran 0.5p 16n 0 5p
let vs = vecmax(v(vdd))
let vh = vs/2

foreach copy low high
  let fall1 = -1
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let glitch = -1
  meas tran fall1 WHEN v(ck_{$copy})=$&vh FALL=1
  meas tran r1 WHEN v(out_{$copy})=$&vh RISE=1
  meas tran r2 WHEN v(out_{$copy})=$&vh RISE=2
  meas tran r3 WHEN v(out_{$copy})=$&vh RISE=3
  meas tran glitch MAX v(out_{$copy}) FROM=0 TO=$&fall1
  let first_ps = (r1 - fall1)*1e12
  let period_tck = (r3 - r2)/tck
  let ok = fall1 gt 0 and r1 gt fall1 and r2 gt 0 and r3 gt 0 and abs(period_tck - 16) lt 0.01 and glitch lt 0.1*vs and glitch gt -1
  echo "ic_{$copy}_first_rise_ps = $&first_ps"
  echo "ic_{$copy}_period_tck = $&period_tck"
  echo "ic_{$copy}_ok = $&ok"
end
.endc
.end
