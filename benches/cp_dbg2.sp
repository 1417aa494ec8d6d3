.include header.spice
.include cells/cp.sp
Vdd1 vdd1 0 {vdd}
Iib1 vdd1 ib1 20u
Vmid vmid 0 0.6
Vup1 up1 0 0
Vupb1 upb1 0 {vdd}
Vdn1 dn1 0 {vdd}
Vdnb1 dnb1 0 0
Xdc vdd1 0 up1 upb1 dn1 dnb1 ib1 0 vmid out1 cp
Vout out1 0 0.3
.control
op
print v(xdc.nbf) v(xdc.pgr) v(xdc.dump) v(xdc.sp) v(xdc.sn) v(xdc.vr) v(xdc.pbias) v(xdc.a_oc) v(xdc.a_y1) v(xdc.a_y2) v(xdc.a_x1) v(xdc.a_x2) v(xdc.a_tn) v(xdc.a_tp)
.endc
.end
