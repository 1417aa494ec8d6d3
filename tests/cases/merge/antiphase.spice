* vco_core, extracted by Magic
.subckt vco_core vdd vss tank_p tank_n vtune m0
X0 xpair0_dp m0 tank_p vss sg13_lv_nmos ad=0.342p pd=2.18u as=0.342p ps=2.18u w=1.8u l=0.13u pre_layout=0
X1 xpair0_dn m0 tank_n vss sg13_lv_nmos ad=0.612p pd=4.28u as=0.342p ps=2.18u w=1.8u l=0.13u pre_layout=0
X2 xpair0_dp tank_n vss vss sg13_lv_nmos ad=0.513p pd=3.08u as=0.918p ps=6.08u w=2.7u l=0.13u pre_layout=0
X3 xpair0_dn tank_p vss vss sg13_lv_nmos ad=0.513p pd=3.08u as=0.918p ps=6.08u w=2.7u l=0.13u pre_layout=0
X4 tank_p bp0 cap_cmim l=3.72u w=3.72u
X5 tank_p wp0 cap_cmim l=9.45u w=9.45u
X6 wp0 vtune wp0 wp0 sg13_lv_pmos ad=0.51p pd=3.68u as=5.0376p ps=53.42u w=1.5u l=0.5u pre_layout=0
X7 vg1 vss cap_cmim l=28.85u w=28.85u
Cw420 bp0 wp0 7.848e-17
Cw2381 tank_n tank_p 1.02502e-14
Cw2393 tank_n xpair0_dp 1.9673e-16
Cw2442 tank_p vg1 1.7436e-16
Cw2450 tank_p xpair0_dn 1.9493e-16
Cw2653 xpair0_dn xpair0_dp 4.63e-18
.ends vco_core
