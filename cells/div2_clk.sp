.subckt div2_clk vdd vss ck rst_n out

* INPUT BUFFER
XMib1 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, little load on ref and fb
XMib2 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x n for a mid-rail threshold
XMib3 cki ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores the edge before the clocked stages
XMib4 cki ckb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x n

* STAGE 1, p-latch transparent while the clock is low
* The third stage's output qb is the inverted sample of its own input, so it feeds back as D.
XMp1 s1 qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ near minimum, 200 MHz leaves ample time
XMp2 x cki s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked with XMp1
XMn1 x qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, half the pMOS stack

* STAGE 2, precharged while the clock is low
XMp3 y cki vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge within half a 200 MHz cycle
XMn2 y x s2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum evaluate stack
XMn3 s2 cki vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacked with XMn2

* STAGE 3, n-latch evaluating while the clock is high
XMp4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives qb and the output buffer
XMn4 qb cki s3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, three-high stack is fast enough at 200 MHz
XMn5 s3 y s4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacked with XMn4
* rst_n low breaks the pull-down and forces qb high, so out is low
XMn6 s4 rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacked with XMn4
XMp5 qb rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, only has to win against a stack that reset has opened

* OUTPUT BUFFER
XMo1 out qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 fF of logic clock input and wire
XMo2 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x n for equal edges

* WIRES
Xw1 cki vss cparasitic c=2f
Xw2 qb vss cparasitic c=1f
.ends div2_clk
