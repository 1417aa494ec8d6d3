* div2_clk: 200 MHz to 100 MHz, duty, delay, reset and power
.include header.spice
.include cells/div2_clk.sp

* CONDITIONS
* cload is the logic's clock input and its wire, trel the release of the chip reset.
.param period=5n edge=40p rsrc=100 cload=20f
.param trel=3n tstop=80n
.csparam vsup={vdd} period={period} trel={trel} tstop={tstop}

vdd vdd 0 {vdd}
vck cks 0 pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})
rck cks ck {rsrc}
vrst rsts 0 pwl(0 0 {trel} 0 {trel + edge} {vdd})
rrst rsts rst_n 1k
xdut vdd 0 ck rst_n out div2_clk
cl out 0 {cload}

.option method=trap
.control
tran 5p $&tstop 0 5p
let half = vsup/2
let tmid = tstop/2
foreach name out_reset_v r2 r3 r6 f3 ckr iavg
  let $name = -1
end
meas tran out_reset_v max v(out) from=1n to=$&trel
meas tran r2 when v(out)=$&half rise=2
meas tran r3 when v(out)=$&half rise=3
meas tran r6 when v(out)=$&half rise=6
meas tran f3 when v(out)=$&half fall=1 td=$&r3
meas tran ckr when v(ck)=$&half rise=last to=$&r3
meas tran iavg avg i(vdd) from=$&tmid to=$&tstop
let failures = 0
foreach name r2 r3 r6 f3 ckr
  if $name < 0
    let failures = failures + 1
  end
end
let fout_mhz = 4/(r6 - r2)/1e6
let duty_pct = 100*(f3 - r3)/((r6 - r2)/4)
let tck_to_out_ps = 1e12*(r3 - ckr)
let p_mw = -iavg*vsup*1e3
echo "failures = $&failures"
echo "fout_mhz = $&fout_mhz"
echo "duty_pct = $&duty_pct"
echo "tck_to_out_ps = $&tck_to_out_ps"
echo "out_reset_v = $&out_reset_v"
echo "p_mw = $&p_mw"
.endc
.end
