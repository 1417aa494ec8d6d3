.subckt vco_fb vdd vss vtune fb
* Testbench stand-in for the settling run only: oscillator, lane clock and /32 feedback as one phase
* integrator. The loop bench fits fb_f0, fb_k1 and fb_k2 (f = fb_f0 + fb_k1*dv + fb_k2*dv^2 around fb_v0)
* to its own tuning runs at the corner, and fb_cvt to the core's vtune input capacitance.
bphase vss cyc i = time > 0 ? 1e-9*(fb_f0 + fb_k1*(v(vtune)-fb_v0) + fb_k2*(v(vtune)-fb_v0)**2)/32 : 0
ccyc cyc vss 1e-9
rcyc cyc vss 1e15
bout fbs vss v = 0.5*v(vdd)*(1 + tanh(40*sin(2*pi*v(cyc))))
rout fbs fb 100
cvt vtune vss {fb_cvt}
.ends vco_fb
