* div2_cml: start-up from the balanced operating point, with no preset on the outputs
.include header.spice
.include cells/div2_cml.sp

.param fin=6.4g amp=0.35

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
iib vdd ib_cml 20u

* TANK DRIVE, 50 ohm per side
vinp sp 0 sin(0.6 {amp} {fin} 0 0 0) ac 1
vinn sn 0 sin(0.6 {amp} {fin} 0 0 180) ac 1 180
rinp sp inp 50
rinn sn inn 50

xdut vdut 0 inp inn ib_cml ip in qp qn div2_cml

* CML2CMOS INPUTS AND WIRE
cip ip 0 10f
cin in 0 10f
cqp qp 0 10f
cqn qn 0 10f
cwip ip 0 5f
cwin in 0 5f
cwqp qp 0 5f
cwqn qn 0 5f

* DIFFERENTIAL PROBES
bdi di 0 v=v(ip)-v(in)
bdq dq 0 v=v(qp)-v(qn)


.control
* DRIVEN AT 6.4 GHZ
* Only rounding error breaks the symmetry here, so these times are not a design figure.
* A time of -1 means no start within 12 ns.
tran 1p 12n 0 1p
let tstart = -1
meas tran tstart when v(di)=0.3 cross=1
let t_start_ns = -1
if tstart > 0
  let t_start_ns = tstart*1e9
end
echo "t_start_ns = $&t_start_ns"

* FREE RUNNING
alterparam amp=0
reset
tran 1p 12n 0 1p
let tstart = -1
meas tran tstart when v(di)=0.3 cross=1
let t_start_free_ns = -1
if tstart > 0
  let t_start_free_ns = tstart*1e9
end
echo "t_start_free_ns = $&t_start_free_ns"
.endc
.end
