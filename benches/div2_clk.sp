* div2_clk: 200 MHz to 100 MHz
.include header.spice
.include cells/div2_clk.sp
vdd vdd 0 {vdd}
vck cks 0 pulse(0 {vdd} 1n 40p 40p 2.46n 5n)
rck cks ck 100
vrst rsts 0 pwl(0 0 3n 0 3.04n {vdd})
rrst rsts rst_n 100
xdut vdd 0 ck rst_n out div2_clk
cl out 0 20f
.tran 5p 80n
.meas tran out_low_in_reset max v(out) from=1n to=3n
.meas tran tper trig v(out) val={vdd/2} rise=2 targ v(out) val={vdd/2} rise=6
.meas tran thi trig v(out) val={vdd/2} rise=3 targ v(out) val={vdd/2} fall=3
.meas tran iavg avg i(vdd) from=40n to=80n
.meas tran fout_mhz param='4/tper/1e6'
.meas tran duty_pct param='100*thi/(tper/4)'
.meas tran p_mw param='-iavg*vdd*1e3'
.end
