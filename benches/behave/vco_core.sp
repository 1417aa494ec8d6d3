.subckt vco_core vdd vss tank_p tank_n ct vtune b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vco_en ib_vco
* Behavioural oscillator for loop bring-up: cycles integrate on a 1 F node, f = fvco0 + kvco*(vtune - 0.6).
.param fvco0=6.4e9 kvco=190e6
bphase vss cyc i = time > 0 ? (fvco0 + kvco*(v(vtune)-0.6))*1e-9 : 0
ccyc cyc vss 1e-9
rcyc cyc vss 1e12
bp tp vss v = 0.6 + 0.4*sin(2*3.14159265*v(cyc))
bn tn vss v = 0.6 - 0.4*sin(2*3.14159265*v(cyc))
rp tp tank_p 5
rn tn tank_n 5
rib ib_vco vss 30k
.ends vco_core
