* div2_cml: division, quadrature, swing, band edges, smallest input, free-running frequency and bias range
.include header.spice
.include cells/div2_cml.sp
.include cells/cml2cmos.sp

* CONDITIONS
* amp is the sine amplitude on each tank node, ib the bias cell's current into ib_cml.
.param fin=6.4g amp=0.35 vcm=0.6 rsrc=50
.param ib=20u ib_buf=10u
.param cload=150f cwire=5f
.param tstop=12n tfrom=6n
.csparam tstop={tstop} tfrom={tfrom}

* SUPPLY AND BIAS
* The lane buffers have their own supply, so i_ma and p_mw are the divider's alone.
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vbuf vdd_b 0 {vdd}
iib vdd ib_cml {ib}
ibi vdd_b ib_bi {ib_buf}
ibq vdd_b ib_bq {ib_buf}

* TANK DRIVE
vinp sp 0 sin({vcm} {amp} {fin} 0 0 0) ac 1
vinn sn 0 sin({vcm} {amp} {fin} 0 0 180) ac 1 180
rinp sp inp {rsrc}
rinn sn inn {rsrc}

xdut vdut 0 inp inn ib_cml ip in qp qn div2_cml

* LANE BUFFERS AND WIRE
xbufi vdd_b 0 ip in ib_bi oi obi cml2cmos
xbufq vdd_b 0 qp qn ib_bq oq obq cml2cmos
xwip ip 0 cparasitic c={cwire}
xwin in 0 cparasitic c={cwire}
xwqp qp 0 cparasitic c={cwire}
xwqn qn 0 cparasitic c={cwire}
cli oi 0 {cload}
clib obi 0 {cload}
clq oq 0 {cload}
clqb obq 0 {cload}

* Preset one state. A transient has no noise, so from the balanced operating point the free-running
* divider may never start.
.ic v(ip)=1.1 v(in)=0.8 v(qp)=1.1 v(qn)=0.8

.option method=trap
* A 1 Tohm shunt on every node lets the operating point converge with the lane buffers' chains at mid-rail.
.option rshunt=1e12
.control
* OPERATING POINT AND LOAD ON THE TANK
op
let v_ib_cml = v(ib_cml)
let v_ck_bias = v(xdut.vck)
let i_clock_bias_ua = @n.xdut.xmmt.nsg13_lv_nmos[ids]*1e6
let v_out_bias = v(ip)
echo "v_ib_cml = $&v_ib_cml"
echo "v_ck_bias = $&v_ck_bias"
echo "i_clock_bias_ua = $&i_clock_bias_ua"
echo "v_out_bias = $&v_out_bias"
ac lin 1 6.4g 6.4g
let cin_ff = imag(-i(vinp)/v(inp))/(2*pi*6.4e9)*1e15
let ck_ratio = mag(v(xdut.ckp)/v(inp))
echo "cin_ff = $&cin_ff"
echo "ck_ratio = $&ck_ratio"

* CASES
* Groups: 1 nominal, 2 free running, 3 largest swing, 4 and 5 the band-edge sweeps, 6 the bias range.
* A pass needs the output within 0.5% of fin/2 and 300 mV pp of differential swing, free running 50 mV.
* The two band-edge sweeps lower the amplitude until the first that fails, and the bias cases run both
* band edges at 0.3 V with ib 20% low and high.
set c_fin = ( 6.4g 6.4g 6.4g 5.5g 5.5g 5.5g 5.5g 5.5g 5.5g 7.5g 7.5g 7.5g 7.5g 7.5g 7.5g 5.5g 7.5g 5.5g 7.5g )
set c_amp = ( 0.35 0 0.6 0.3 0.2 0.15 0.1 0.07 0.05 0.3 0.2 0.15 0.1 0.07 0.05 0.3 0.3 0.3 0.3 )
set c_ib = ( 20u 20u 20u 20u 20u 20u 20u 20u 20u 20u 20u 20u 20u 20u 20u 16u 16u 24u 24u )
set c_group = ( 1 2 3 4 4 4 4 4 4 5 5 5 5 5 5 6 6 6 6 )
set c_tag = ( _nom _free _big _5p5 _5p5 _5p5 _5p5 _5p5 _5p5 _7p5 _7p5 _7p5 _7p5 _7p5 _7p5 _ib16_5p5 _ib16_7p5 _ib24_5p5 _ib24_7p5 )
set stop_s55 = 0
set stop_s75 = 0
set min_s55 = -1
set min_s75 = -1
set failures = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  set group = $c_group[$n]
  set tag = $c_tag[$n]
  set skip = 0
  if $group = 4
    set skip = $stop_s55
  end
  if $group = 5
    set skip = $stop_s75
  end
  if $skip = 0
    alterparam fin = $c_fin[$n]
    alterparam amp = $c_amp[$n]
    alterparam ib = $c_ib[$n]
    reset
    tran 1p $&tstop 0 1p

    let fin = $c_fin[$n]
    let amp = $c_amp[$n]
    let tfrom = 6n
    let ta = -1
    let tb = -1
    let tq = -1
    let dmax = 0
    let dmin = 0
    let di = v(ip) - v(in)
    let dq = v(qp) - v(qn)
    meas tran ta when di=0 rise=1 td=$&tfrom
    meas tran tb when di=0 rise=11 td=$&tfrom
    meas tran dmax max di from=$&tfrom to=$&tstop
    meas tran dmin min di from=$&tfrom to=$&tstop
    let fout_ghz = 0
    if (ta > 0) & (tb > ta)
      let fout_ghz = 10/(tb - ta)/1e9
    end
    let swing_mv = (dmax - dmin)*1000
    let ok = 0
    if (abs(fout_ghz*2e9/fin - 1) < 0.005) & (swing_mv > 300)
      let ok = 1
    end

    * NOMINAL
    if $group = 1
      let qmax = 0
      let qmin = 0
      meas tran tq when dq=0 rise=1 td=$&ta
      meas tran qmax max dq from=$&tfrom to=$&tstop
      meas tran qmin min dq from=$&tfrom to=$&tstop
      meas tran iavg avg i(vdut) from=$&tfrom to=$&tstop
      meas tran vsup avg v(vdut) from=$&tfrom to=$&tstop
      meas tran cmavg avg v(ip) from=$&tfrom to=$&tstop
      meas tran ckmin min v(xdut.ckp) from=$&tfrom to=$&tstop
      meas tran ckmax max v(xdut.ckp) from=$&tfrom to=$&tstop
      meas tran smin min v(xdut.smt) from=$&tfrom to=$&tstop
      let iq_phase_deg = 0
      if tq > ta
        let iq_phase_deg = (tq - ta)*fout_ghz*1e9*360
      end
      let swing_q_mv = (qmax - qmin)*1000
      let i_ma = -iavg*1000
      let p_mw = i_ma*vsup
      let ck_pp_v = ckmax - ckmin
      let vds_data_max_v = vsup - smin
      echo "fout_ghz = $&fout_ghz"
      echo "ok = $&ok"
      echo "iq_phase_deg = $&iq_phase_deg"
      echo "swing_mv = $&swing_mv"
      echo "swing_q_mv = $&swing_q_mv"
      echo "i_ma = $&i_ma"
      echo "p_mw = $&p_mw"
      echo "out_cm_v = $&cmavg"
      echo "ck_pp_v = $&ck_pp_v"
      echo "vds_data_max_v = $&vds_data_max_v"
      if ok = 0
        let total = $failures + 1
        set failures = "$&total"
      end
    end

    * FREE RUNNING
    if $group = 2
      let f_free_ghz = 0
      if (ta > 0) & (tb > ta) & (swing_mv > 50)
        let f_free_ghz = fout_ghz
      end
      meas tran iavg avg i(vdut) from=$&tfrom to=$&tstop
      let i_free_ma = -iavg*1000
      echo "f_free_ghz = $&f_free_ghz"
      echo "swing_free_mv = $&swing_mv"
      echo "i_free_ma = $&i_free_ma"
    end

    * LARGEST TANK SWING
    if $group = 3
      meas tran ckmin min v(xdut.ckp) from=$&tfrom to=$&tstop
      meas tran ckmax max v(xdut.ckp) from=$&tfrom to=$&tstop
      echo "ok_big = $&ok"
      echo "ck_min_big_v = $&ckmin"
      echo "ck_max_big_v = $&ckmax"
    end

    * BAND-EDGE SWEEPS
    if $group = 4
      if amp > 0.29
        echo "ok_5p5 = $&ok"
        echo "swing_5p5_mv = $&swing_mv"
      end
      if ok = 1
        set min_s55 = $c_amp[$n]
      else
        set stop_s55 = 1
      end
    end
    if $group = 5
      if amp > 0.29
        echo "ok_7p5 = $&ok"
        echo "swing_7p5_mv = $&swing_mv"
      end
      if ok = 1
        set min_s75 = $c_amp[$n]
      else
        set stop_s75 = 1
      end
    end

    * BIAS RANGE
    if $group = 6
      echo "ok{$tag} = $&ok"
      echo "swing{$tag}_mv = $&swing_mv"
    end
  end
end
echo "min_amp_5p5_v = $min_s55"
echo "min_amp_7p5_v = $min_s75"
echo "failures = $failures"
.endc
.end
