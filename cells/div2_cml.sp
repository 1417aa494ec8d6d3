.subckt div2_cml vdd vss inp inn ib_cml ip in qp qn

* BIAS
XMref ib_cml ib_cml vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pin near 0.54 V at 20 uA, long for matching
XMmir pb ib_cml vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 copy of XMref
XMpd pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 uA at about 0.7 V
XMpm vck pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 copy of XMpd
XMcd vck vck vss vss sg13_lv_nmos w=0.26u l=0.13u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u $ clock devices' density, 1/23 of 6 um, near 0.77 V
Xcdec vck vss cap_cmim w=10u l=10u $ 150 fF against clock feedthrough in the gate resistors
Xrbp ckp vck vss rppd w=0.5u l=40u $ 21 kohm, corner near 120 MHz with the gate node
Xrbn ckn vck vss rppd w=0.5u l=40u

* CLOCK COUPLING
* The clock transistors are the latch current sources, so the tank swing lands on their gates.
Xccp inp ckp cap_cmim w=4.8u l=4.8u $ 35 fF against 26 fF of gates, 15 fF on the tank
Xccn inn ckn cap_cmim w=4.8u l=4.8u

* MASTER LATCH, transparent while ckp is high
XMmt smt ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.1u pd=7.52u $ 0.39 mA at bias, 0.78 mA peak, narrow for the tank load
XMmh smh ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.1u pd=7.52u $ hold current source, equal to XMmt so the latch load stays put
XMmd1 in qn smt vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ steers 0.78 mA fully on a 0.5 V swing
XMmd2 ip qp smt vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ its gate on qp, crossed with XMmd1, closes the loop inverted
XMmx1 in ip smh vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u $ low density for a loop gain near 1.3 at balance
XMmx2 ip in smh vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u
Xrmp vdd ip vss rppd w=1u l=2.3u $ about 670 ohm, 0.52 V single-ended at 0.78 mA
Xrmn vdd in vss rppd w=1u l=2.3u

* SLAVE LATCH, transparent while ckn is high
* The slave repeats the master device for device.
XMst sst ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.1u pd=7.52u
XMsh ssh ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.1u pd=7.52u
XMsd1 qn ip sst vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMsd2 qp in sst vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMsx1 qn qp ssh vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u
XMsx2 qp qn ssh vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u
Xrsp vdd qp vss rppd w=1u l=2.3u
Xrsn vdd qn vss rppd w=1u l=2.3u

* WIRES
Xwckp ckp vss cparasitic c=3f $ coupling cap to two latches
Xwckn ckn vss cparasitic c=3f
Xwip ip vss cparasitic c=3f $ across to the other latch
Xwin in vss cparasitic c=3f
Xwqp qp vss cparasitic c=3f
Xwqn qn vss cparasitic c=3f
.ends div2_cml
