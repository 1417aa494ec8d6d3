.include header.spice
.include cells/cp.sp

* BUFFER AND REPLICA LOOP STEP
* out steps by 20 mV with both currents parked, then dump and vr must settle without ringing
Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vmid vmid 0 0.6
Vout out 0 PWL(0 0.6 5n 0.6 5.1n 0.62 200n 0.62 200.1n 0.6) AC 1
Xcp vdd 0 0 vdd 0 vdd ib 0 vmid out cp

.option method=trap
.control
* OUT PIN CAPACITANCE, PUMP IDLE
ac lin 1 10meg 10meg
let c_out = -imag(i(Vout))/(2*pi*10e6)*1e15
echo "c_out_ff = $&c_out"

tran 5p 400n 0 20p
let e_dump = v(xcp.dump) - v(out)
let e_vr = v(xcp.vr) - v(out)
let dump_pk = 1
let dump_min = 1
let dump_late_max = 1
let dump_late_min = -1
let vr_late_max = 1
let vr_late_min = -1
let vr_off = 1
meas tran dump_pk max e_dump from=5n to=40n
meas tran dump_min min e_dump from=5n to=40n
meas tran dump_late_max max e_dump from=25n to=40n
meas tran dump_late_min min e_dump from=25n to=40n
meas tran vr_late_max max e_vr from=150n to=200n
meas tran vr_late_min min e_vr from=150n to=200n
let ring_mv = (dump_late_max - dump_late_min)*1e3
let vr_ring_mv = (vr_late_max - vr_late_min)*1e3
echo "dump_ring_mv = $&ring_mv"
echo "vr_ring_mv = $&vr_ring_mv"
meas tran vr_off find e_vr at=195n
let vr_off_mv = vr_off*1e3
echo "vr_offset_mv = $&vr_off_mv"
wrdata stab.txt v(out) v(xcp.dump) v(xcp.vr)
.endc
.end
