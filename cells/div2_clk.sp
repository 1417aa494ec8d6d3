.subckt div2_clk vdd vss ck rst_n out
* TSPC toggle flip-flop: the third stage's output is the inverted sample of its own input, so it
* feeds back as D. rst_n low pulls qb high and opens the third stage's pull-down, so out is low.

* INPUT BUFFER
* minimum pair, ref edge restored before the clocked stages
XMib1 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMib2 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib3 cki ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMib4 cki ckb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STAGE 1, p-latch transparent while the clock is low
* pMOS stack twice the nMOS for equal pull at 200 MHz; speed is not critical here
XMp1 s1 qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp2 x cki s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1 x qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STAGE 2, precharged while the clock is low
XMp3 y cki vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2 y x s2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn3 s2 cki vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STAGE 3, n-latch evaluating while the clock is high
XMp4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn4 qb cki s3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn5 s3 y s4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset breaks the pull-down and forces qb high
XMn6 s4 rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp5 qb rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT BUFFER
* sized for a 20 fF logic clock input and its wire
XMo1 out qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRES
Xw1 cki vss cparasitic c=2f
Xw2 qb vss cparasitic c=1f
.ends div2_clk
