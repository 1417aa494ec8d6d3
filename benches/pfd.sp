* pfd: reset width, path skew, gain near zero phase, alignment, power, peak node voltage and frequency detection
.include header.spice
.include cells/pfd.sp

* CONDITIONS
* lead and small_lead are the ref leads of the phase copies, fast_period the faster input of the frequency copies.
.param period=5n edge=40p start=1n rsrc=100
.param lead=50p small_lead=5p fast_period=4.3n
.param cgate=5f cwire=3f
.param tstop=41n
.param width={period/2-edge}
.csparam vdd={vdd} period={period} start={start} tstop={tstop}

* SUPPLIES
* The aligned copy has its own supply so that p_mw is the locked power alone.
Vdd0 vdd0 0 {vdd}
Vdd1 vdd1 0 {vdd}

* ONE PFD PER PHASE OFFSET
* Each copy has its own ref and fb sources, and ref leads fb by lead
* (negative when fb leads). fb stands for the TSPC divider output.
.subckt pfdcase vdd ref fb up upb dn dnb lead=0
Vref refsrc 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
Rref refsrc ref {rsrc}
Vfb fbsrc 0 pwl(0 0 {start+lead} 0 {start+lead+edge} {vdd} {start+lead+edge+width} {vdd}
+ {start+lead+2*edge+width} 0 {start+lead+period} 0) r={start+lead}
Rfb fbsrc fb {rsrc}
Xdut vdd 0 ref fb up upb dn dnb pfd

* pump switch gate and wire on every output
Cup up 0 {cgate}
Cupb upb 0 {cgate}
Cdn dn 0 {cgate}
Cdnb dnb 0 {cgate}
Xwup up 0 cparasitic c={cwire}
Xwupb upb 0 cparasitic c={cwire}
Xwdn dn 0 cparasitic c={cwire}
Xwdnb dnb 0 cparasitic c={cwire}
.ends pfdcase

* PUMP-LOADED COPY
* The pump's own switch drivers (cells/cp.sp) load up and dn with 2 um pMOS
* plus 2 um nMOS gates and upb and dnb with 4 um pMOS plus 1 um nMOS gates.
.subckt pfdpumpcase vdd ref fb up upb dn dnb
Vref refsrc 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
Rref refsrc ref {rsrc}
Vfb fbsrc 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+edge+width} {vdd}
+ {start+2*edge+width} 0 {start+period} 0) r={start}
Rfb fbsrc fb {rsrc}
Xdut vdd 0 ref fb up upb dn dnb pfd
XMupp vdd up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMupn 0 up 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMupbp vdd upb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMupbn 0 upb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnp vdd dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdnn 0 dn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdnbp vdd dnb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdnbn 0 dnb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xwup up 0 cparasitic c={cwire}
Xwupb upb 0 cparasitic c={cwire}
Xwdn dn 0 cparasitic c={cwire}
Xwdnb dnb 0 cparasitic c={cwire}
.ends pfdpumpcase

* FREQUENCY COPIES
* One copy has ref faster than fb, the other the reverse, so the phase error sweeps through more than a whole
* period and the reset also overlaps a low clock. The copies and their fb edges are a few ps apart so that no
* two source edges coincide.
.subckt pfdfreq vdd ref fb up upb dn dnb tref=5n tfb=5n shift=0
Vref refsrc 0 pulse(0 {vdd} {start+1.3p+shift} {edge} {edge} {tref/2-edge} {tref})
Rref refsrc ref {rsrc}
Vfb fbsrc 0 pulse(0 {vdd} {start+8.3p+shift} {edge} {edge} {tfb/2-edge} {tfb})
Rfb fbsrc fb {rsrc}
Xdut vdd 0 ref fb up upb dn dnb pfd
Cup up 0 {cgate}
Cupb upb 0 {cgate}
Cdn dn 0 {cgate}
Cdnb dnb 0 {cgate}
Xwup up 0 cparasitic c={cwire}
Xwupb upb 0 cparasitic c={cwire}
Xwdn dn 0 cparasitic c={cwire}
Xwdnb dnb 0 cparasitic c={cwire}
.ends pfdfreq

Xcase0 vdd0 ref_0 fb_0 up_0 upb_0 dn_0 dnb_0 pfdcase lead=0
Xcasep50 vdd1 ref_p50 fb_p50 up_p50 upb_p50 dn_p50 dnb_p50 pfdcase lead={lead}
Xcasem50 vdd1 ref_m50 fb_m50 up_m50 upb_m50 dn_m50 dnb_m50 pfdcase lead={-lead}
Xcasep5 vdd1 ref_p5 fb_p5 up_p5 upb_p5 dn_p5 dnb_p5 pfdcase lead={small_lead}
Xcasem5 vdd1 ref_m5 fb_m5 up_m5 upb_m5 dn_m5 dnb_m5 pfdcase lead={-small_lead}
Xcasepump vdd1 ref_pump fb_pump up_pump upb_pump dn_pump dnb_pump pfdpumpcase
Xreffast vdd1 ref_f fb_f up_f upb_f dn_f dnb_f pfdfreq tref={fast_period} tfb={period}
Xfbfast vdd1 ref_s fb_s up_s upb_s dn_s dnb_s pfdfreq tref={period} tfb={fast_period} shift=13p

.option method=trap
.control
tran 1p $&tstop 0 1p

* EDGES IN THE FOURTH REFERENCE CYCLE
* Every result starts at a sentinel, because a failed meas leaves it untouched.
let half = vdd/2
let failures = 0
let tend = time[length(time)-1]
if tend < tstop - 1p
  let failures = failures+1
end
let td4 = start + 3*period - 0.4n
let tw0 = 2*period
let tw1 = 4*period
foreach case 0 p50 m50 p5 m5 pump
  foreach name refon_$case fbon_$case upon_$case upoff_$case dnon_$case dnoff_$case upboff_$case upbon_$case dnboff_$case dnbon_$case
    let $name = 1
  end
  meas tran refon_$case when v(ref_$case)=$&half rise=1 td=$&td4
  meas tran fbon_$case when v(fb_$case)=$&half rise=1 td=$&td4
  meas tran upon_$case when v(up_$case)=$&half rise=1 td=$&td4
  meas tran upoff_$case when v(up_$case)=$&half fall=1 td=$&td4
  meas tran dnon_$case when v(dn_$case)=$&half rise=1 td=$&td4
  meas tran dnoff_$case when v(dn_$case)=$&half fall=1 td=$&td4
  meas tran upboff_$case when v(upb_$case)=$&half fall=1 td=$&td4
  meas tran upbon_$case when v(upb_$case)=$&half rise=1 td=$&td4
  meas tran dnboff_$case when v(dnb_$case)=$&half fall=1 td=$&td4
  meas tran dnbon_$case when v(dnb_$case)=$&half rise=1 td=$&td4
  foreach name refon_$case fbon_$case upon_$case upoff_$case dnon_$case dnoff_$case upboff_$case upbon_$case dnboff_$case dnbon_$case
    if $name > 0.5
      let failures = failures+1
    end
  end
end

* LOCKED POWER OVER TWO CYCLES
let i0 = 1
meas tran i0 avg i(Vdd0) from=$&tw0 to=$&tw1
if i0 > 0.5
  let failures = failures+1
end

* TERMINAL VOLTAGE
* Worst node excursion against the opposite rail, which bounds every terminal
* pair that has one terminal on a rail.
let vpeak_v = 0
foreach case 0 p50 m50
  foreach node xup xdn qbup qbdn sup sdn upint dnint updrive upbdrive dndrive dnbdrive upres dnres upresb dnresb rstb rstdrv rst clkref clkfb refb fbb
    let vtop = 1
    let vbottom = 1
    meas tran vtop max v(xcase{$case}.xdut.$node) from=$&tw0 to=$&tw1
    meas tran vbottom min v(xcase{$case}.xdut.$node) from=$&tw0 to=$&tw1
    if vtop > vpeak_v
      let vpeak_v = vtop
    end
    if vdd-vbottom > vpeak_v
      let vpeak_v = vdd-vbottom
    end
  end
  foreach node up_$case upb_$case dn_$case dnb_$case
    meas tran vtop max v($node) from=$&tw0 to=$&tw1
    meas tran vbottom min v($node) from=$&tw0 to=$&tw1
    if vtop > vpeak_v
      let vpeak_v = vtop
    end
    if vdd-vbottom > vpeak_v
      let vpeak_v = vdd-vbottom
    end
  end
end

* RESET LOOP OF THE ALIGNED COPY IN ITS SECOND CYCLE
* The loop runs from qbup falling to qbup rising.
foreach name tqbfall tres trstb tdrive txfall tqbrise
  let $name = 1
end
meas tran tqbfall when v(xcase0.xdut.qbup)=$&half fall=2
meas tran tres when v(xcase0.xdut.upres)=$&half rise=2
meas tran trstb when v(xcase0.xdut.rstb)=$&half fall=2
meas tran tdrive when v(xcase0.xdut.rstdrv)=$&half rise=2
meas tran txfall when v(xcase0.xdut.xup)=$&half fall=2
meas tran tqbrise when v(xcase0.xdut.qbup)=$&half rise=2
foreach name tqbfall tres trstb tdrive txfall tqbrise
  if $name > 0.5
    let failures = failures+1
  end
end

* FREQUENCY DETECTION
* Mean output level from start to tstop - 1 ns as a percentage of vdd.
let tf1 = tstop - 1n
foreach name upf dnf ups dns
  let $name = -1
end
meas tran upf avg v(up_f) from=$&start to=$&tf1
meas tran dnf avg v(dn_f) from=$&start to=$&tf1
meas tran ups avg v(up_s) from=$&start to=$&tf1
meas tran dns avg v(dn_s) from=$&start to=$&tf1
foreach name upf dnf ups dns
  if $name < 0
    let failures = failures+1
  end
end

* FIGURES
let reset_ps = 1e12*(upoff_0-upon_0)
let reset_dn_ps = 1e12*(dnoff_0-dnon_0)
let delay_ps = 1e12*(upon_0-refon_0)
let skew_ps = 1e12*((upon_0-refon_0)-(dnon_0-fbon_0))
let skew_lead50_ps = 1e12*((upon_p50-refon_p50)-(dnon_p50-fbon_p50))
let skew_lag50_ps = 1e12*((upon_m50-refon_m50)-(dnon_m50-fbon_m50))
let up_ps_lead50 = 1e12*(upoff_p50-upon_p50)
let dn_ps_lead50 = 1e12*(dnoff_p50-dnon_p50)
let up_ps_lag50 = 1e12*(upoff_m50-upon_m50)
let dn_ps_lag50 = 1e12*(dnoff_m50-dnon_m50)
let up_ps_lead5 = 1e12*(upoff_p5-upon_p5)
let dn_ps_lead5 = 1e12*(dnoff_p5-dnon_p5)
let up_ps_lag5 = 1e12*(upoff_m5-upon_m5)
let dn_ps_lag5 = 1e12*(dnoff_m5-dnon_m5)
let gain_lead50_ps = up_ps_lead50-dn_ps_lead50
let gain_lag50_ps = up_ps_lag50-dn_ps_lag50
let gain_lead5_ps = up_ps_lead5-dn_ps_lead5
let gain_lag5_ps = up_ps_lag5-dn_ps_lag5
let align_up_rise_ps = 1e12*(upon_0-upboff_0)
let align_up_fall_ps = 1e12*(upoff_0-upbon_0)
let align_dn_rise_ps = 1e12*(dnon_0-dnboff_0)
let align_dn_fall_ps = 1e12*(dnoff_0-dnbon_0)
let p_mw = -1e3*vdd*i0
let reset_pump_ps = 1e12*(upoff_pump-upon_pump)
let skew_pump_ps = 1e12*((upon_pump-refon_pump)-(dnon_pump-fbon_pump))
let align_pump_up_rise_ps = 1e12*(upon_pump-upboff_pump)
let align_pump_up_fall_ps = 1e12*(upoff_pump-upbon_pump)
let align_pump_dn_rise_ps = 1e12*(dnon_pump-dnboff_pump)
let align_pump_dn_fall_ps = 1e12*(dnoff_pump-dnbon_pump)

let stage_res_ps = 1e12*(tres-tqbfall)
let stage_nand_ps = 1e12*(trstb-tres)
let stage_drive_ps = 1e12*(tdrive-trstb)
let stage_rc_ps = 1e12*(txfall-tdrive)
let stage_restore_ps = 1e12*(tqbrise-txfall)
let loop_ps = 1e12*(tqbrise-tqbfall)
let up_duty_reffast_pct = 100*upf/vdd
let dn_duty_reffast_pct = 100*dnf/vdd
let up_duty_fbfast_pct = 100*ups/vdd
let dn_duty_fbfast_pct = 100*dns/vdd
let late_min_ps = dn_ps_lead50
if up_ps_lag50 < late_min_ps
  let late_min_ps = up_ps_lag50
end
echo "RESULTS"
print failures
print reset_ps reset_dn_ps delay_ps skew_ps skew_lead50_ps skew_lag50_ps
print up_ps_lead50 dn_ps_lead50 up_ps_lag50 dn_ps_lag50
print up_ps_lead5 dn_ps_lead5 up_ps_lag5 dn_ps_lag5
print gain_lead50_ps gain_lag50_ps gain_lead5_ps gain_lag5_ps
print align_up_rise_ps align_up_fall_ps align_dn_rise_ps align_dn_fall_ps
print p_mw vpeak_v
print reset_pump_ps skew_pump_ps align_pump_up_rise_ps align_pump_up_fall_ps align_pump_dn_rise_ps align_pump_dn_fall_ps
print late_min_ps
print stage_res_ps stage_nand_ps stage_drive_ps stage_rc_ps stage_restore_ps loop_ps
print up_duty_reffast_pct dn_duty_reffast_pct up_duty_fbfast_pct dn_duty_fbfast_pct
.endc
.end
