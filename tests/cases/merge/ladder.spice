* vco_core, extracted by Magic
.subckt vco_core vdd vss tank_p tank_n
X0 tank_p tank_n vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 bp net_30_n14_445 vss rppd l=30u w=0.5u
X2 net_30_n14_445 net_31_4_39 vss rppd l=30u w=0.5u
X3 net_31_4_39 bias_0 vss rppd l=30u w=0.5u
X4 tank_p bp cap_cmim l=3.1u w=3.1u
Cw0 net_30_n14_015 bp 3e-17
Cw1 net_30_n14_015 net_30_n14_445 3e-17
Cw2 net_30_n14_015 vss 2.5e-15
Cw3 net_31_4_39a net_30_n14_445 3e-17
Cw4 net_31_4_39a net_31_4_39 3e-17
Cw5 net_31_4_39a vss 2.5e-15
Cw6 net_32_4_39 net_31_4_39 3e-17
Cw7 net_32_4_39 bias_0 3e-17
Cw8 net_32_4_39 vss 2.5e-15
Cw9 net_30_n14_445 vss 5e-15
Cw10 net_31_4_39 vss 5e-15
Rfloat0 net_30_n14_015 0 1e15
Rfloat1 net_31_4_39a 0 1e15
Rfloat2 net_32_4_39 0 1e15
.ends vco_core
