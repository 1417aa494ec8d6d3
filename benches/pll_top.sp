* PLL top-level wiring, included by the loop benches. Not a listed cell: signoff supplies the leaf cells.
.subckt pll_top vdd vss ref rst_n en icp0 icp1 hold vco_en b0 b1 b2 b3
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ vtune fb out_i outb_i out_q outb_q fb2 clk_ctl vt_lo vt_hi va_lo va_hi tank_p tank_n

* BIAS
xbias vdd vss en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi bias

* DETECTOR, PUMP AND FILTER
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss up upb dn dnb ib_cp hold vmid cpout cp
xlpf vdd vss cpout vtune hold vmid lpf
xmon vdd vss vtune ib_mon vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi vtune_mon

* OSCILLATOR
xvco vdd vss tank_p tank_n ct vtune b0 b1 b2 b3
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vco_en ib_vco vco_core
xcoil vdd vss tank_p tank_n ct coil

* LANE CLOCKS
xdiv vdd vss tank_p tank_n ib_cml ip in qp qn div2_cml
xbufi vdd vss ip in ib_buf out_i outb_i cml2cmos
xbufq vdd vss qp qn ib_buf out_q outb_q cml2cmos

* FEEDBACK
xfbdiv vdd vss out_i rst_n fb div16_tspc
* dummy divider held in reset, so the Q buffer sees the I buffer's load
xdummy vdd vss out_q vss fb_dummy div16_tspc

* LOGIC CLOCKS
xrefdiv vdd vss ref rst_n clk_ctl div2_clk
xfbdiv2 vdd vss fb rst_n fb2 div2_clk

* ROUTES
* estimated from the floorplan: ref and fb cross the detector's side, vtune runs from filter to core
Xwref ref vss cparasitic c=20f
Xwfb fb vss cparasitic c=15f
Xwvt vtune vss cparasitic c=15f
Xwcp cpout vss cparasitic c=10f
Xwip ip vss cparasitic c=5f
Xwin in vss cparasitic c=5f
Xwqp qp vss cparasitic c=5f
Xwqn qn vss cparasitic c=5f
Xwck out_i vss cparasitic c=5f
Xwcq out_q vss cparasitic c=5f
.ends pll_top

* Settling run of the loop bench: the same detector, pump, filter, bias and monitor, with the oscillator
* and the feedback dividers replaced by the testbench's stand-in vco_fb (benches/behave/vco_fb.sp).
.subckt pll_settle vdd vss ref rst_n en icp0 icp1 hold vtune fb fb2 clk_ctl vt_lo vt_hi va_lo va_hi

* BIAS
xbias vdd vss en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi bias

* DETECTOR, PUMP AND FILTER
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss up upb dn dnb ib_cp hold vmid cpout cp
xlpf vdd vss cpout vtune hold vmid lpf
xmon vdd vss vtune ib_mon vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi vtune_mon

* OSCILLATOR AND FEEDBACK STAND-IN
xvco vdd vss vtune fb vco_fb
* the oscillator's mirror inputs, left without their blocks
xdvco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u
xdcml ib_cml ib_cml vss vss sg13_lv_nmos w=2u l=0.5u
xdbuf ib_buf ib_buf vss vss sg13_lv_nmos w=1u l=1u

* LOGIC CLOCKS
xrefdiv vdd vss ref rst_n clk_ctl div2_clk
xfbdiv2 vdd vss fb rst_n fb2 div2_clk

* ROUTES
Xwref ref vss cparasitic c=20f
Xwfb fb vss cparasitic c=15f
Xwvt vtune vss cparasitic c=15f
Xwcp cpout vss cparasitic c=10f
.ends pll_settle
