.subckt div16_tspc vdd vss ck rst_n out

* CLOCK INPUT AND GATE
* Five gates at a fanout of 1 to 2, so every node still reaches the rail when ck comes with a reduced
* high level and slow edges. A steeper taper lost the narrow half of the clock before c1.
XIN_P ckn1 ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ keeps ck near 4 fF
XIN_N ckn1 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2/3 of the pMOS
XIN2_P ckp1 ckn1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fanout 1, so ckn1 swings fully on slow input edges
XIN2_N ckp1 ckn1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2/3 of the pMOS
XIN3_P ckn ckp1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fanout 2
XIN3_N ckn ckp1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.6 of the pMOS
XBUF_P ckp ckn vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ fanout 2 into the gate
XBUF_N ckp ckn vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ 0.6 of the pMOS
XGATE_PA g1 hold vdd vdd sg13_lv_pmos w=10.0u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ static header, wide so the c1 rise sees one device
XGATE_PB c1 ckp g1 vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ c1 rise into 15 fF
XGATE_NA c1 ckp vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ c1 fall, half the pMOS
XGATE_NB c1 hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds c1 low in reset, static
Xw_c1 c1 vss cparasitic c=2f

* RESET
XRS_P rst rst_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ static, drives four clear devices
XRS_N rst rst_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ half the pMOS
Xw_rst rst vss cparasitic c=4f
XRN_P run rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ delay only
XRN_N run rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ delay only
XHD_P hold run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ delay only
XHD_N hold run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ delay only

* STAGE 1
XS1_M1 x1 q1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ a1 rise within half a 4.6 GHz cycle at slow_hot
XS1_M2 a1 c1 x1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ stack with M1
XS1_M3 a1 q1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ a1 has a whole cycle to fall
XS1_M4 b1 c1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ b1 precharge in half a cycle
XS1_M5 b1 a1 y1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ b1 evaluate, sets clock-to-q
XS1_M6 y1 c1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ stack with M5
XS1_M7 q1 b1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ q1 rise into stage 2 clock and own feedback, 10 fF
XS1_M8 q1 c1 z1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ narrower than M9 to couple less c1 into q1
XS1_M9 z1 b1 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ q1 fall with M8
XS1_M10 q1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears q1, never fights once c1 is held low
XS1_CX vss x1 vss vss sg13_lv_nmos w=0.8u l=0.3u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ about 4 fF on x1 against bootstrap above vdd
XS1_CA vdd a1 vdd vdd sg13_lv_pmos w=0.8u l=0.3u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ about 4 fF on a1 against undershoot
XS1_CY vdd y1 vdd vdd sg13_lv_pmos w=1.4u l=0.3u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ about 7 fF on y1 against undershoot, larger since q1 got its own cap $ about 4 fF on y1 against undershoot
XS1_CQ vss q1 vss vss sg13_lv_nmos w=0.8u l=0.3u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ about 4 fF on q1 while high, against the kick above vdd
Xw_q1 q1 vss cparasitic c=1f

* STAGE 2
XS2_M1 x2 q2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a2 rise at 2.3 GHz, 2/3 of stage 1
XS2_M2 a2 q1 x2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack with M1
XS2_M3 a2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, a whole cycle to fall
XS2_M4 b2 q1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ precharge
XS2_M5 b2 a2 y2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ evaluate stack
XS2_M6 y2 q1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ stack with M5
XS2_M7 q2 b2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ q2 rise into stage 3 clock, 6 fF
XS2_M8 q2 q1 z2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ q fall stack
XS2_M9 z2 b2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack with M8
XS2_M10 q2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clear, static
XS2_CX vss x2 vss vss sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ x bootstrap limit, scaled with the stage
XS2_CA vdd a2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ a undershoot limit, scaled with the stage
XS2_CY vdd y2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ y undershoot limit, scaled with the stage
Xw_q2 q2 vss cparasitic c=1f

* STAGE 3
XS3_M1 x3 q3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1.2 GHz, near minimum
XS3_M2 a3 q2 x3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack with M1
XS3_M3 a3 q3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ minimum, a whole cycle to fall
XS3_M4 b3 q2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ precharge
XS3_M5 b3 a3 y3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ evaluate stack
XS3_M6 y3 q2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ stack with M5
XS3_M7 q3 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ q3 rise into stage 4 clock
XS3_M8 q3 q2 z3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ q fall stack
XS3_M9 z3 b3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ stack with M8
XS3_M10 q3 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clear, static
XS3_CX vss x3 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ x bootstrap limit, scaled with the stage
XS3_CA vdd a3 vdd vdd sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ a undershoot limit, scaled with the stage
XS3_CY vdd y3 vdd vdd sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ y undershoot limit, scaled with the stage
Xw_q3 q3 vss cparasitic c=1f

* STAGE 4
XS4_M1 x4 q4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 600 MHz, near minimum
XS4_M2 a4 q3 x4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack with M1
XS4_M3 a4 q4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ minimum, a whole cycle to fall
XS4_M4 b4 q3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ precharge
XS4_M5 b4 a4 y4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ evaluate stack
XS4_M6 y4 q3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ stack with M5
XS4_M7 q4 b4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ q4 rise into the output buffer's first inverter
XS4_M8 q4 q3 z4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ q4 fall stack
XS4_M9 z4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack with M8
XS4_M10 q4 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clear, static
XS4_CX vss x4 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ x bootstrap limit, scaled with the stage
XS4_CA vdd a4 vdd vdd sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ a undershoot limit, scaled with the stage
XS4_CY vdd y4 vdd vdd sg13_lv_pmos w=0.4u l=0.3u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ y undershoot limit, scaled with the stage

* OUTPUT BUFFER
XOUT vdd vss q4 out div16_tspc_out
.ends div16_tspc

.subckt div16_tspc_out vdd vss q4 out
* Four inverters at a fanout of about 2.4 give fb nearly the reference's edge at the detector, because the
* detector's input buffers delay a slower edge more and that difference is a static phase error.
XOB1_P q4b q4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ small, so stage 4 still gives q4 a fast edge
XOB1_N q4b q4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ half the pMOS
XOB2_P q4c q4b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fanout 2.5
XOB2_N q4c q4b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the pMOS
XOB3_P q4d q4c vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ fanout 2.4
XOB3_N q4d q4c vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ half the pMOS
XOB4_P out q4d vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u $ about 30 fF of detector, divide-by-2, wire and own drain in 33 ps at slow_hot
XOB4_N out q4d vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ half the pMOS
.ends div16_tspc_out
