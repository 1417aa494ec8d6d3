* vco_core, extracted by Magic
.subckt vco_core vdd vss tank_p tank_n
X0 wp vtune wp wp sg13_lv_pmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.5u pre_layout=0
X1 wp net_20_n15_42 vss rppd l=14u w=0.5u
X2 vg net_20_n15_42 vss rppd l=14u w=0.5u
X3 tank_p wp cap_cmim l=9.45u w=9.45u
Cw0 net_20_n14_99 wp 1.2e-16
Cw1 net_20_n14_99 net_20_n15_42 3e-17
Cw2 net_20_n14_99 vg 3e-17
Cw3 net_20_n14_99 vss 1e-15
Cw4 net_20_n14_99 tank_n 1e-15
Cw5 net_21_n14_99 vg 1.2e-16
Cw6 net_21_n14_99 net_20_n15_42 3e-17
Cw7 net_21_n14_99 wp 1e-17
Cw8 net_21_n14_99 vss 1e-15
Cw9 net_21_n14_99 tank_n 6e-16
Cw10 net_20_n15_42 vss 6e-16
Rfloat0 net_20_n14_99 0 1e15
Rfloat1 net_21_n14_99 0 1e15
.ends vco_core
