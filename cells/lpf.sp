.subckt lpf vdd vss in vtune
* Third-order passive filter: R1 and C1 set the zero, C2 the second pole, R3 with C3 the third pole.
* Icp 300 uA, Kvco 190 MHz/V and N = 32 give 4.8 MHz with R1 = 18 kohm.
* The pump's output capacitance adds to C2, and the varactors and the monitor add to C3.

* R1, 18 kohm: 1 um wide for matching to the bias resistors
Xr1 in n1 vss rppd w=1u l=69u b=0
* C1, 12 pF in four plates of 2000 um2
Xc1a n1 vss cap_cmim w=44.7u l=44.7u
Xc1b n1 vss cap_cmim w=44.7u l=44.7u
Xc1c n1 vss cap_cmim w=44.7u l=44.7u
Xc1d n1 vss cap_cmim w=44.7u l=44.7u
* C2, 0.2 pF: with the pump's 0.1 pF of output capacitance, C1/C2 = 40
Xc2 in vss cap_cmim w=11.5u l=11.5u
* R3, 8.8 kohm and C3 with its loads near 0.2 pF: pole at 15 times the bandwidth
Xr3 in vtune vss rppd w=1u l=34u b=0
Xc3 vtune vss cap_cmim w=8u l=8u

* WIRES
Xw1 in vss cparasitic c=10f
Xw2 vtune vss cparasitic c=10f
.ends lpf
