.subckt lpf vdd vss in vtune hold vmid

* LOOP FILTER
Xr1 in n1 vss rppd w=1u l=59.2u  $ 15.3 kohm, the one value that sets the bandwidth: 3 MHz and more at the lowest Kvco
Xc1a n1 vss cap_cmim w=60u l=60u  $ C1 in four plates of 5.4 pF, 20 times C2 with what the pump node sees
Xc1b n1 vss cap_cmim w=60u l=60u  $ second plate of C1
Xc1c n1 vss cap_cmim w=60u l=60u  $ third plate of C1
Xc1d n1 vss cap_cmim w=60u l=60u  $ fourth plate of C1
Xc2 in vss cap_cmim w=18u l=18u  $ 0.5 pF C2, a 100 ps pulse moves the pump node by about 50 mV, not 300, so the pump delivers its charge
XMsn in holdb n3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u  $ R3's own switch, cuts R3 off vtune in hold, near 400 ohm at 0.3 V
XMsp in hold n3 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u  $ 2x the nMOS, carries the upper half of the window
Xr3 n3 vtune vss rppd w=1u l=7.8u  $ 2 kohm, with its switch about 2.5 kohm, pole near 160 MHz with the vtune loads

* FILTERED VMID FOR HOLD
* 2 Mohm and 10 pF put the resistor's own noise at 1.6 nV/rtHz at 1 MHz and 105 C, and the string's far below.
Xrf vmid vmf vss rppd w=0.5u l=3937u  $ 2 Mohm, long so that its own current noise is small
Xcfa vmf vss cap_cmim w=58u l=58u  $ 10 pF in two plates
Xcfb vmf vss cap_cmim w=58u l=58u  $ second plate of the 10 pF

* HOLD SWITCH ON VTUNE
* R3 is cut off in hold, so vtune sees only this switch and vmf. The switch's own thermal noise reaches
* vtune in full, because vmf's 10 pF is far larger than the varactor, so it must stay near 400 ohm.
XMhn vtune hold vmf vss sg13_lv_nmos w=24u l=0.13u ng=12 as=3.4p ad=3.4p ps=31.2u pd=31.2u  $ weak at vmid, helps the pMOS
XMhp vtune holdb vmf vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=6.8p ad=6.8p ps=62.4u pd=62.4u  $ 400 ohm at vmid, slow_hot
XMi1 holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives 56 um of switch gate, timing not critical
XMi2 holdb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half the pMOS

* FAST CHARGE OF VMF
* The 20 us filter would not settle before the band search. A bypass across Xrf stays closed while hold
* is low and for about 3 us after hold rises, or after power-up with hold high. In hold the pump loads vmid
* with C1 through R1, so vmid itself needs about 2 us to settle.
XMd1 hd holdb vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ starved pull-up, about 0.2 uA
XMd2 hd holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ fast reset when hold falls
Xcd hd vss cap_cmim w=32u l=32u  $ 1.5 pF, holds the bypass for about 3 us
XMi3 byp hd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small inverter, slow input
XMi4 byp hd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small inverter, slow input
XMi5 bypb byp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives one small gate
XMi6 bypb byp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives one small gate
XMbn vmid byp vmf vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ a few kohm charges 10 pF in well under 1 us
XMbp vmid bypb vmf vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2x the nMOS

* WIRES
Xw1 in vss cparasitic c=10f  $ R1, R3 and the switches
Xw2 vtune vss cparasitic c=10f  $ R3 and the hold switch
Xw3 vmf vss cparasitic c=10f  $ the 10 pF and the switches
.ends lpf
