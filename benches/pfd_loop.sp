.include header.spice
.include cells/pfd.sp

.param period=5n edge=40p start=1n
.param width={period/2-edge}
.csparam vdd={vdd}

Vdd0 vdd0 0 {vdd}
Vref refsrc 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
Rref refsrc ref 100
Vfb fbsrc 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+edge+width} {vdd}
+ {start+2*edge+width} 0 {start+period} 0) r={start}
Rfb fbsrc fb 100
Xdut vdd0 0 ref fb up upb dn dnb pfd

* pump switch gate and wire on every output
Cup up 0 5f
Cupb upb 0 5f
Cdn dn 0 5f
Cdnb dnb 0 5f
Xwup up 0 cparasitic c=3f
Xwupb upb 0 cparasitic c=3f
Xwdn dn 0 cparasitic c=3f
Xwdnb dnb 0 cparasitic c=3f

.option method=trap
.control
tran 1p 8n 0 2p

* RESET LOOP IN THE SECOND CYCLE
* Aligned inputs, so the loop runs from qbup falling to qbup rising.
let half = vdd/2
let failures = 0
foreach name tqbfall tres trstb tdrive txfall tqbrise
  let $name = 1
end
meas tran tqbfall when v(xdut.qbup)=$&half fall=2
meas tran tres when v(xdut.upres)=$&half rise=2
meas tran trstb when v(xdut.rstb)=$&half fall=2
meas tran tdrive when v(xdut.rstdrv)=$&half rise=2
meas tran txfall when v(xdut.xup)=$&half fall=2
meas tran tqbrise when v(xdut.qbup)=$&half rise=2
foreach name tqbfall tres trstb tdrive txfall tqbrise
  if $name > 0.5
    let failures = failures+1
  end
end

* FIGURES
let stage_res_ps = 1e12*(tres-tqbfall)
let stage_nand_ps = 1e12*(trstb-tres)
let stage_drive_ps = 1e12*(tdrive-trstb)
let stage_rc_ps = 1e12*(txfall-tdrive)
let stage_restore_ps = 1e12*(tqbrise-txfall)
let loop_ps = 1e12*(tqbrise-tqbfall)
echo "RESULTS"
print failures
print stage_res_ps stage_nand_ps stage_drive_ps stage_rc_ps stage_restore_ps loop_ps
.endc
.end
