.include header.spice
.include cells/div16_tspc.sp

.param tck=312.5p
.param vckhi=1.04
.param duty=0.46
.param tramp=125p

* SUPPLY AND STIMULUS
* The lane clock buffer gives a reduced swing and slow edges. A linear ramp of 125 ps is 100 ps from 10 to 90%,
* and the flat top is shortened by one ramp so that the duty holds at half of vckhi.
Vsup vdd 0 {vdd}
Vss vss 0 0
Vck ck_src 0 PULSE(0 {vckhi} 0 {tramp} {tramp} {duty*tck - tramp} {tck})
Rck ck_src ck 100
Vrst rst_n 0 {vdd}

* DEVICE UNDER TEST
Xdut vdd vss ck rst_n out div16_tspc

* OUTPUT LOAD
Cload out vss 15f

.control
let tck = 312.5p
let tstart = 5n
let tstop = tstart + 10.5*16*tck
let tmax = tck/60
let nrise = 10

* CASES
* At slow_hot the high level is the 1.04 V seen in the loop, elsewhere 0.92 of vdd, each with vdd as well.
op
let vs = v(vdd)
let vlow = 0.92*vs
if vs lt 1.17
  set levels = ( 1.04 $&vs )
else
  set levels = ( $&vlow $&vs )
end
set duties = ( 0.46 0.54 )

set ok_all = 1
set fout_first = 0
set ncase = 0
foreach level $levels
  foreach dutyin $duties
    alterparam vckhi = $level
    alterparam duty = $dutyin
    reset
    tran 0.5p $&tstop 0 $&tmax
    let vs = vecmax(v(vdd))
    let vh = vs/2

    * OUTPUT PERIODS
    let rises = vector(nrise)
    let k = 0
    let found = 1
    while k lt nrise
      let rk = -1
      let kk = k + 1
      meas tran rk WHEN v(out)=$&vh RISE=$&kk TD=$&tstart
      if rk lt tstart
        let found = 0
      end
      let rises[k] = rk
      let k = k + 1
    end

    let fout = 0
    let ok = 0
    let worst_ratio = 0
    if found
      let fout = (nrise - 1)/(rises[nrise - 1] - rises[0])/1e6
      let ok = 1
      let k = 1
      while k lt nrise
        let ratio = (rises[k] - rises[k - 1])/tck
        if abs(ratio - 16) gt abs(worst_ratio - 16)
          let worst_ratio = ratio
        end
        if abs(ratio - 16) gt 0.25
          let ok = 0
        end
        let k = k + 1
      end
      let first = rises[0]
      let last = rises[nrise - 1]
      let vhi = -1
      let vlo = -1
      meas tran vhi MAX v(out) FROM=$&first TO=$&last
      meas tran vlo MIN v(out) FROM=$&first TO=$&last
      if vhi lt 0.95*vs or vlo gt 0.05*vs
        let ok = 0
      end
    end

    * INTERNAL CLOCK AND STAGE 1
    let tc = tstop - 8*tck
    let c1r = -1
    let c1f = -1
    let q1a = -1
    let q1b = -1
    meas tran c1r WHEN v(xdut.c1)=$&vh RISE=1 TD=$&tc
    meas tran c1f WHEN v(xdut.c1)=$&vh FALL=1 TD=$&c1r
    meas tran q1a WHEN v(xdut.q1)=$&vh RISE=1 TD=$&tstart
    meas tran q1b WHEN v(xdut.q1)=$&vh RISE=41 TD=$&tstart
    let c1_duty = 100*(c1f - c1r)/tck
    let q1_ratio = (q1b - q1a)/40/tck
    if c1r lt 0 or c1f lt 0
      let c1_duty = 0
    end
    if q1a lt 0 or q1b lt 0
      let q1_ratio = 0
    end

    let ncase = $ncase + 1
    set ncase = "$&ncase"
    if $ncase eq 1
      set fout_first = "$&fout"
    end
    if ok eq 0
      set ok_all = 0
    end
    echo "case $ncase vckhi $level duty_in $dutyin"
    echo "fout_case{$ncase}_mhz = $&fout"
    echo "period_ratio_worst_case{$ncase} = $&worst_ratio"
    echo "c1_duty_case{$ncase}_pct = $&c1_duty"
    echo "q1_period_ratio_case{$ncase} = $&q1_ratio"
    echo "ok_case{$ncase} = $&ok"
  end
end

echo "fout_mhz = $fout_first"
echo "ok_laneclock = $ok_all"
.endc
.end
