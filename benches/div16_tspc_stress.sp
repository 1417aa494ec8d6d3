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
* Both ends of every terminal pair of every device in the cell, listed from its netlist.
* Regenerate both lists whenever a device or net changes.
set first = ( ck ck ck out out out rst_n rst_n rst_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss xdut.a1 xdut.a1 xdut.a1 xdut.a1 xdut.a1 xdut.a2 xdut.a2 xdut.a2 xdut.a2 xdut.a2 xdut.a3 xdut.a3 xdut.a3 xdut.a3 xdut.a3 xdut.a4 xdut.a4 xdut.a4 xdut.a4 xdut.a4 xdut.b1 xdut.b1 xdut.b1 xdut.b1 xdut.b2 xdut.b2 xdut.b2 xdut.b2 xdut.b3 xdut.b3 xdut.b3 xdut.b3 xdut.b4 xdut.b4 xdut.b4 xdut.b4 xdut.c1 xdut.c1 xdut.c1 xdut.c1 xdut.c1 xdut.c1 xdut.c1 xdut.ckn xdut.ckn xdut.ckn1 xdut.ckp xdut.g1 xdut.hold xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q2 xdut.q2 xdut.q2 xdut.q2 xdut.q2 xdut.q2 xdut.q2 xdut.q3 xdut.q3 xdut.q3 xdut.q3 xdut.q3 xdut.q3 xdut.q3 xdut.q4 xdut.q4 xdut.q4 xdut.q4 xdut.rst )
set second = ( vdd vss xdut.ckn1 vdd vss xdut.q4b vdd vss xdut.rst xdut.a1 xdut.a2 xdut.a3 xdut.a4 xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.c1 xdut.ckn xdut.ckn1 xdut.ckp xdut.ckp1 xdut.g1 xdut.hold xdut.q1 xdut.q2 xdut.q3 xdut.q4 xdut.q4b xdut.rst xdut.run xdut.x1 xdut.x2 xdut.x3 xdut.x4 xdut.y1 xdut.y2 xdut.y3 xdut.y4 xdut.a1 xdut.a2 xdut.a3 xdut.a4 xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.c1 xdut.ckn xdut.ckn1 xdut.ckp xdut.ckp1 xdut.hold xdut.q1 xdut.q2 xdut.q3 xdut.q4 xdut.q4b xdut.rst xdut.run xdut.x1 xdut.x2 xdut.x3 xdut.x4 xdut.y1 xdut.y2 xdut.y3 xdut.y4 xdut.z1 xdut.z2 xdut.z3 xdut.z4 xdut.b1 xdut.c1 xdut.q1 xdut.x1 xdut.y1 xdut.b2 xdut.q1 xdut.q2 xdut.x2 xdut.y2 xdut.b3 xdut.q2 xdut.q3 xdut.x3 xdut.y3 xdut.b4 xdut.q3 xdut.q4 xdut.x4 xdut.y4 xdut.c1 xdut.q1 xdut.y1 xdut.z1 xdut.q1 xdut.q2 xdut.y2 xdut.z2 xdut.q2 xdut.q3 xdut.y3 xdut.z3 xdut.q3 xdut.q4 xdut.y4 xdut.z4 xdut.ckp xdut.g1 xdut.hold xdut.q1 xdut.x1 xdut.y1 xdut.z1 xdut.ckp xdut.ckp1 xdut.ckp1 xdut.g1 xdut.hold xdut.run xdut.q2 xdut.rst xdut.x1 xdut.x2 xdut.y2 xdut.z1 xdut.z2 xdut.q3 xdut.rst xdut.x2 xdut.x3 xdut.y3 xdut.z2 xdut.z3 xdut.q4 xdut.rst xdut.x3 xdut.x4 xdut.y4 xdut.z3 xdut.z4 xdut.q4b xdut.rst xdut.x4 xdut.z4 xdut.run )
set count = 147

set periods = ( 312.5p 289p 250p )
set names = ( "vpair_max_v" "vpair_3g46_v" "vpair_4g_v" )
let run = 0
foreach period $periods
  let run = run + 1
  set position = "$&run"
  set name = $names[$position]
  alterparam tck = $period
  reset
  tran 0.5p 14n 0 4p
  let worst = 0
  let index = 0
  while index lt $count
    let index = index + 1
    set position = "$&index"
    set a = $first[$position]
    set b = $second[$position]
    let swing = vecmax(abs(v($a) - v($b)))
    if swing gt worst
      let worst = swing
      set worst_pair = "$a $b"
    end
  end
  echo "worst pair at tck $period: $worst_pair"
  echo "$name = $&worst"
end
.endc
.end
