Loop filter: loop gain with the pump and vtune loads, capacitance as the pump node sees it, hold noise
.include header.spice
.include cells/bias.sp
.include cells/cp.sp
.include cells/lpf.sp
.include cells/vco_core.sp
.include cells/coil.sp
.include cells/vtune_mon.sp

.param vfrac=0.5           $ vtune as a share of vdd
.param icp=300u
.param kvco=250meg
.param ndiv=32
.param tref=5n
.csparam icp={icp}
.csparam kvco={kvco}
.csparam ndiv={ndiv}
.csparam tref={tref}
.csparam vsup={vdd}

* BIAS AND CODES
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vicp0 icp0s 0 {vdd}
Ricp0 icp0s icp0 1k
Vicp1 icp1s 0 0
Ricp1 icp1s icp1 1k
Vhold holds 0 0
Rhold holds hold 1k
Vhi his 0 {vdd}
Rhi his hi 1k
Vlo los 0 0
Rlo los lo 1k
Xbias vdd 0 en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi bias
* the CML and buffer bias outputs go to diodes as in their own blocks
XMcml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PUMP IDLE, FILTER, VTUNE LOADS
Vup ups 0 0
Rup ups up 100
Vupb upbs 0 {vdd}
Rupb upbs upb 100
Xcp vdd 0 up upb up upb ib_cp hold vmid cpout cp
Iac 0 cpout dc 0 ac 1
* 10 Mohm sets the operating point of the open pump node and is invisible above 10 kHz
Vset vset 0 {vfrac*vdd} ac 0
Rset vset cpout 10meg
Xlpf vdd 0 cpout vtune hold vmid lpf
Xwcp cpout 0 cparasitic c=10f
Xwvt vtune 0 cparasitic c=15f
Vvco vcos 0 0
Rvco vcos vco_en 1k
* band 7, ten pairs
Xvco vdd 0 tank_p tank_n ct vtune hi hi hi lo
+ hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo vco_en ib_vco vco_core
Xcoil vdd 0 tank_p tank_n ct coil
Xmon vdd 0 vtune ib_mon vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi vtune_mon

* CAPACITANCE OF THE PARTS, EACH ALONE AT THE SAME BIAS
* Quiet references of their own, because the loop-gain source moves the bias cell's outputs.
Vmidq vmidq 0 {vdd/2}
Vlo_q vref_lo_q 0 {0.25*vdd}
Vhi_q vref_hi_q 0 {0.75*vdd}
Valo_q vacc_lo_q 0 {0.35*vdd}
Vahi_q vacc_hi_q 0 {0.65*vdd}
* pump output
Xcp2 vdd 0 up upb up upb ib_cp2 0 vmidq out2 cp
Iib2 vdd ib_cp2 20u
Vout2 out2 0 {vfrac*vdd} ac 1
* vtune loads
Vvt3 vt3 0 {vfrac*vdd} ac 1
Xvco3 vdd 0 tank3_p tank3_n ct3 vt3 hi hi hi lo
+ hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo vco_en ib_vco3 vco_core
Xcoil3 vdd 0 tank3_p tank3_n ct3 coil
Iib3 vdd ib_vco3 20u
Xmon3 vdd 0 vt3 ib_mon3 vref_lo_q vref_hi_q vacc_lo_q vacc_hi_q vt3_lo vt3_hi va3_lo va3_hi vtune_mon
Iib4 vdd ib_mon3 20u
Xwvt3 vt3 0 cparasitic c=15f
* filter's own parts on the pump side (C2, wires; C1 behind R1) and on the vtune side (C3, hold switch)
Vin5 in5 0 {vfrac*vdd} ac 1
Vvt5 vt5 0 {vfrac*vdd}
Xlpf5 vdd 0 in5 vt5 0 vmidq lpf
Vin6 in6 0 {vfrac*vdd}
Vvt6 vt6 0 {vfrac*vdd} ac 1
Xlpf6 vdd 0 in6 vt6 0 vmidq lpf

* HOLD: PUMP AND FILTER PARKED, VTUNE ON THE FILTERED VMID
Xcp7 vdd 0 up upb up upb ib_cp7 hi vmid out7 cp
Iib7 vdd ib_cp7 20u
Xlpf7 vdd 0 out7 vt7 hi vmid lpf
Xwcp7 out7 0 cparasitic c=10f
Xwvt7 vt7 0 cparasitic c=15f
Xvco7 vdd 0 tank7_p tank7_n ct7 vt7 hi hi hi lo
+ hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo vco_en ib_vco7 vco_core
Xcoil7 vdd 0 tank7_p tank7_n ct7 coil
Iib8 vdd ib_vco7 20u
Xmon7 vdd 0 vt7 ib_mon7 vref_lo vref_hi vacc_lo vacc_hi vt7_lo vt7_hi va7_lo va7_hi vtune_mon
Iib9 vdd ib_mon7 20u

.control
op
let x = v(vtune)
echo "vtune_dc_v = $&x"

* LOOP GAIN
ac dec 200 100k 1g
let w = 2*pi*frequency
let gain = icp*kvco*v(vtune)/(ndiv*j(w))
let mag = abs(gain)
* the pump samples once a reference cycle, a delay of half a cycle
let ph = 180 + (cph(gain) - w*tref/2)*180/pi
meas ac bw_hz when mag=1 fall=1
meas ac pm_deg find ph when mag=1 fall=1
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"
echo "pm_deg = $&pm_deg"
let zin = v(cpout)

* CAPACITANCE SEEN, AT 20 MHZ
let at = 20e6
let y_vvt6 = imag(i(Vvt6))
let y_vin5 = imag(i(Vin5))
let y_vvt3 = imag(i(Vvt3))
let y_vout2 = imag(i(Vout2))
meas ac cp_im find y_vout2 at=20e6
meas ac vt_im find y_vvt3 at=20e6
meas ac in5_im find y_vin5 at=20e6
meas ac vt6_im find y_vvt6 at=20e6
let c_pump = -cp_im/(2*pi*at)*1e15
let c_loads = -vt_im/(2*pi*at)*1e15
let c_filter_in = -in5_im/(2*pi*at)*1e15
let c_filter_vt = -vt6_im/(2*pi*at)*1e15
let c_seen = c_pump + c_loads + c_filter_in + c_filter_vt + 10
echo "c_pump_ff = $&c_pump"
echo "c_vtune_loads_ff = $&c_loads"
echo "c_filter_in_ff = $&c_filter_in"
echo "c_filter_vtune_ff = $&c_filter_vt"
echo "c_seen_ff = $&c_seen"
wrdata lpf_ac.txt real(zin) imag(zin) real(v(vtune)) imag(v(vtune))

* HOLD NOISE AT VTUNE
noise v(vt7) Vset dec 10 100k 10meg
setplot noise1
* ten points a decade from 100 kHz, so point 10 is 1 MHz
let spectrum = onoise_spectrum
let vn_nv = spectrum[10]*1e9
echo "hold_noise_nv = $&vn_nv"
.endc
.end
