.include header.spice
.include cells/div16_tspc.sp

.param tck=312.5p

* SUPPLY AND STIMULUS
* rst_n stays low, as on the dummy divider that loads the Q lane buffer.
Vsup vdd 0 {vdd}
Vss vss 0 0
Vck ck_src 0 PULSE(0 {vdd} 0 30p 30p {tck/2 - 30p} {tck})
Rck ck_src ck 100
Vrst rst_n 0 0

* DEVICE UNDER TEST
Xdut vdd vss ck rst_n out div16_tspc
Cpfd out vss 8f
Xw_out out vss cparasitic c=5f

.control
let tck = 312.5p
tran 0.5p 12n 0 5p
let vs = vecmax(v(vdd))

* POWER OVER WHOLE CYCLES
let t0 = 8*tck
let t1 = 38*tck
let iavg = 0
meas tran iavg AVG i(vsup) FROM=$&t0 TO=$&t1
let p_reset_mw = -iavg*vs*1e3

* CK INPUT CHARGE
let t0 = 24*tck - 5p
let t1 = t0 + tck/2
let qin = 0
meas tran qin INTEG i(vck) FROM=$&t0 TO=$&t1
let cin_reset_ff = -qin/vs*1e15

let out_peak = -1
meas tran out_peak MAX v(out) FROM=2n TO=12n
echo "p_reset_mw = $&p_reset_mw"
echo "cin_reset_ff = $&cin_reset_ff"
echo "out_reset_peak_v = $&out_peak"
.endc
.end
