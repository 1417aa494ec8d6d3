* vco_core, extracted by Magic
.subckt vco_core vdd vss tank_p tank_n
X0 tank_p tank_n vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 bp bias_0 vss rppd l=10u w=0.5u
X2 tank_p bp cap_cmim l=3.1u w=3.1u
Cw0 bp net_12_n4_015 3e-17
Cw1 bias_0 net_12_n4_015 3e-17
Cw2 net_12_n4_015 vss 3e-15
Cw3 net_12_n4_015 tank_n 1.2e-15
Cw4 bp vss 5e-16
Rfloat0 net_12_n4_015 0 1e15
.ends vco_core
