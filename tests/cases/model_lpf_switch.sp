* Filter netlist with R3 behind a transmission gate, for the model's netlist reader
.subckt lpf vdd vss in vtune hold vmid
Xr1 in n1 vss rppd w=1u l=69u
Xc1 n1 vss cap_cmim w=40u l=50u
XMsn in holdb n3 vss sg13_lv_nmos w=4u l=0.13u
XMsp in hold n3 vdd sg13_lv_pmos w=8u l=0.13u
Xr3 n3 vtune vss rppd w=2u l=20u b=0
Xc3 vtune vss cap_cmim w=8u l=8u
.ends lpf
