.include header.spice
.include cells/pfd.sp

.param edge=40p start=1.0013n
.param fast=4.3n slow=5n
.csparam vdd={vdd}

* FREQUENCY ACQUISITION
* One copy has ref at 233 MHz against fb at 200 MHz, the other the reverse.
* Over 40 ns the phase error sweeps through more than a whole period, so the
* reset also overlaps a low clock. The copies and their fb edges are offset by
* a few ps so that no two source edges coincide. A 4 ps maximum step
* stopped this run with a timestep too small.
Vdd1 vdd1 0 {vdd}

.subckt pfdfreq vdd ref fb up upb dn dnb tref=5n tfb=5n shift=0
Vref refsrc 0 pulse(0 {vdd} {start+shift} {edge} {edge} {tref/2-edge} {tref})
Rref refsrc ref 100
Vfb fbsrc 0 pulse(0 {vdd} {start+shift+7p} {edge} {edge} {tfb/2-edge} {tfb})
Rfb fbsrc fb 100
Xdut vdd 0 ref fb up upb dn dnb pfd
Cup up 0 5f
Cupb upb 0 5f
Cdn dn 0 5f
Cdnb dnb 0 5f
Xwup up 0 cparasitic c=3f
Xwupb upb 0 cparasitic c=3f
Xwdn dn 0 cparasitic c=3f
Xwdnb dnb 0 cparasitic c=3f
.ends pfdfreq

Xreffast vdd1 ref_f fb_f up_f upb_f dn_f dnb_f pfdfreq tref={fast} tfb={slow}
Xfbfast vdd1 ref_s fb_s up_s upb_s dn_s dnb_s pfdfreq tref={slow} tfb={fast} shift=13p

.option method=trap
.control
tran 1p 41n 0 1p

* FIGURES
* Mean output level over 39 ns as a percentage of vdd.
let failures = 0
let tend = time[length(time)-1]
if tend < 40.9n
  let failures = failures+1
end
foreach name upf dnf ups dns
  let $name = -1
end
meas tran upf avg v(up_f) from=1n to=40n
meas tran dnf avg v(dn_f) from=1n to=40n
meas tran ups avg v(up_s) from=1n to=40n
meas tran dns avg v(dn_s) from=1n to=40n
foreach name upf dnf ups dns
  if $name < 0
    let failures = failures+1
  end
end
let up_duty_reffast_pct = 100*upf/vdd
let dn_duty_reffast_pct = 100*dnf/vdd
let up_duty_fbfast_pct = 100*ups/vdd
let dn_duty_fbfast_pct = 100*dns/vdd
echo "RESULTS"
print failures
print up_duty_reffast_pct dn_duty_reffast_pct up_duty_fbfast_pct dn_duty_fbfast_pct
.endc
.end
