* Filter netlist with known values for the model's netlist reader
.subckt lpf vdd vss in vtune hold vmid
Xr1a in m1 vss rppd w=1u l=30u
Xr1b m1 n1 vss rppd w=1u
+ l=39u
Xc1a n1 vss cap_cmim w=40u l=50u
Xc1b vss n1 cap_cmim w=40u l=50u
Xc2 in vss cap_cmim w=10u l=10u $ 0.15 pF plus its perimeter
Xr3 in vtune vss rppd w=2u l=20u b=0
Xc3 vtune vss cap_cmim w=8u l=8u
Xrf vmid vmf vss rppd w=0.5u l=100u
Xcf vmf vss cap_cmim w=20u l=20u
XMh vtune hold vmf vss sg13_lv_nmos w=1u l=0.13u
Xw1 in vss cparasitic c=10f
Xw2 vtune vss cparasitic c=5f
.ends lpf
