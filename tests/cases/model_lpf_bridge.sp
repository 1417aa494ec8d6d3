* Filter netlist with a capacitor across R3, which the reader must refuse
.subckt lpf vdd vss in vtune
Xr1 in n1 vss rppd w=1u l=69u
Xc1 n1 vss cap_cmim w=40u l=50u
Xr3 in vtune vss rppd w=1u l=34u
Xc3 vtune vss cap_cmim w=8u l=8u
Xcx in vtune cap_cmim w=8u l=8u
.ends lpf
