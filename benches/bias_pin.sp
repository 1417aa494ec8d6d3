* bias output current against pin voltage
.include header.spice
.include cells/bias.sp

Vsup vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 100
Xdut vdd 0 en ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi bias

* ib_cp is forced, the rest see their usual loads
Vpin ib_cp 0 0.4
XL_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_bufi ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_bufq ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL_mon ib_mon ib_mon 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cmid vmid 0 1p

.control
* OPERATING POINT
op
print v(xdut.pgate) v(xdut.gate2) v(xdut.vgs) v(xdut.r1mid) v(xdut.amp_out) v(xdut.zero) v(xdut.mirror) v(xdut.tail) v(xdut.pdrive) v(xdut.feedback) v(xdut.sense) v(xdut.startsrc) v(xdut.senseb) v(xdut.enb)

* CURRENT AGAINST PIN VOLTAGE
dc Vpin 0.4 0.75 0.05
let i_pin = i(vpin)*1e6
let i_at_0v40 = i_pin[0]
let i_at_0v75 = i_pin[length(i_pin)-1]
let change_pct = (i_at_0v75/i_at_0v40 - 1)*100
echo "i_pin_0v40_ua = $&i_at_0v40"
echo "i_pin_0v75_ua = $&i_at_0v75"
echo "i_pin_change_pct = $&change_pct"
.endc
.end
