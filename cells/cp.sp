.subckt cp vdd vss up upb dn dnb ib_cp hold vmid out

* BIAS INPUT AND FILTERED DN GATE
XMbias ib_cp ib_cp vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit finger, 20 uA at 0.42 to 0.51 V over corners
Xrbn ib_cp nbf vss rppd w=0.5u l=288u  $ 150 kohm, no DC current
Xcbn nbf vss cap_cmim w=50u l=53.3u  $ 4 pF, corner near 265 kHz
Xwbn nbf vss cparasitic c=20f

* PMOS BIAS FOR OP-AMP TAILS
XMpbn pbias ib_cp vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ quarter unit, 5 uA
XMpbp pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 5 uA diode, long for matching

* MAIN SOURCES
* The replica has four fingers of each source and switch, so it carries 80 uA.
XMdn sn nbf vss vss sg13_lv_nmos w=60u l=2u ng=15 as=12p ad=12p ps=14u pd=14u  $ 15 unit fingers, 300 uA
XMup sp pgf vdd vdd sg13_lv_pmos w=240u l=1u ng=15 as=48p ad=48p ps=38u pd=38u  $ 15 fingers of 16/1 um, long for matching to the replica, half current only at out 1.1 V at slow_hot
Xwsn sn vss cparasitic c=10f
Xwsp sp vss cparasitic c=10f

* STEERING SWITCHES
XMupo out g_upo sp vdd sg13_lv_pmos w=18u l=0.13u ng=15 as=3.6p ad=3.6p ps=8.4u pd=8.4u  $ about 60 mV drop at 300 uA
XMupd dump g_upd sp vdd sg13_lv_pmos w=18u l=0.13u ng=15 as=3.6p ad=3.6p ps=8.4u pd=8.4u  $ matches XMupo, so the source sees one load
XMdno out g_dno sn vss sg13_lv_nmos w=12u l=0.13u ng=15 as=2.4p ad=2.4p ps=7.6u pd=7.6u  $ 50 mV drop at out 0.3 V, slow_hot
XMdnd dump g_dnd sn vss sg13_lv_nmos w=12u l=0.13u ng=15 as=2.4p ad=2.4p ps=7.6u pd=7.6u  $ matches XMdno, so the source sees one load

* SWITCH DRIVERS
* hold steers both currents to dump
XMhi1 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ five small gates, timing not critical
XMhi2 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ half the pMOS

* g_upo = nand(up, holdb)
XMa1 g_upo up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives 18u of switch gate
XMa2 g_upo holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ parallel pull-up of the nand
XMa3 g_upo up na vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stacked pair, fast fall turns UP on
XMa4 na holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ lower device of the nand stack

* g_upd = nor(upb, hold)
XMb1 g_upd upb nb1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ stacked pMOS, rise matched to the nand fall
XMb2 nb1 hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ upper device of the nor stack
XMb3 g_upd upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ single nMOS pull-down
XMb4 g_upd hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pull-down of the nor

* g_dno = nor(dnb, hold)
XMc1 g_dno dnb nc1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ stacked pMOS, fast rise turns DN on
XMc2 nc1 hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ upper device of the nor stack
XMc3 g_dno dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ single nMOS pull-down
XMc4 g_dno hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pull-down of the nor

* g_dnd = nand(dn, holdb)
XMd1 g_dnd dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives 12u of switch gate
XMd2 g_dnd holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ parallel pull-up of the nand
XMd3 g_dnd dn nd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stacked pair, fall matched to the nor rise
XMd4 nd holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ lower device of the nand stack

Xwg1 g_upo vss cparasitic c=5f
Xwg2 g_upd vss cparasitic c=5f
Xwg3 g_dno vss cparasitic c=5f
Xwg4 g_dnd vss cparasitic c=5f

* REPLICA BRANCH
XMrup rsp pgr vdd vdd sg13_lv_pmos w=64u l=1u ng=4 as=13.6p ad=10.9p ps=84u pd=66u  $ four fingers of XMup; with two at L = 0.5 um UP against DN spread 1.2% (one sigma)
XMrus vr vss rsp vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.02p ad=0.816p ps=8.1u pd=6.5u  $ four fingers of XMupo, held on
XMrds vr vdd rsn vss sg13_lv_nmos w=3.2u l=0.13u ng=4 as=0.68p ad=0.544p ps=6.1u pd=4.9u  $ four fingers of XMdno, held on
XMrdn rsn nbf vss vss sg13_lv_nmos w=16u l=2u ng=4 as=3.4p ad=2.72p ps=22u pd=17.4u  $ four fingers of XMdn

* UP GATE FILTER
Xrpg pgr pgf vss rppd w=0.5u l=288u  $ 150 kohm, no DC current
Xcpg pgf vdd cap_cmim w=50u l=53.3u  $ 4 pF to vdd, so supply steps reach the gate
Xwpg pgf vss cparasitic c=20f

* The Miller capacitor around the replica source makes the op-amp output the dominant pole.
* The series resistor moves the right-half-plane zero out of the way.
Xcmil pgr cmil cap_cmim w=44.7u l=44.7u  $ 3 pF, replica loop near 6 MHz
Xrmil cmil vr vss rppd w=1u l=9.6u  $ 2.5 kohm, about 1/gm of XMrup

* REPLICA OP-AMP (in+ vr, in- out, output pgr)
XMa_nt a_tn ib_cp vss vss sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 4 uA tail
XMa_n1 a_x1 vr a_tn vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.38u  $ weak inversion for headroom at out 0.9 V, small gate area on out
XMa_n2 a_x2 out a_tn vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.38u  $ matched pair, offset sets the replica's drain error
XMa_pt a_tp pbias vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ 4 uA tail
XMa_p1 a_y1 vr a_tp a_tp sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=17.4u pd=8.38u  $ bulk on source, works down to out 0.3 V
XMa_p2 a_y2 out a_tp a_tp sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=17.4u pd=8.38u  $ matched pair, bulk on source
XMa_d1 a_x1 a_x1 vdd vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u  $ low Vsg keeps the nMOS pair saturated
XMa_d2 a_x2 a_x2 vdd vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u  $ diode of the fold into y1
XMa_d3 a_y1 a_y1 vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ small gate area keeps the mirror pole high
XMa_d4 a_y2 a_y2 vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ diode of the fold into x1
XMa_f1 a_y1 a_x2 vdd vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u  $ 1:1 fold of the nMOS pair into y1
XMa_f2 a_x1 a_y2 vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ 1:1 fold of the pMOS pair into x1
XMa_op pgr a_x1 vdd vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u  $ 1:1 output, the load is a gate
XMa_on a_oc a_y1 vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ 1:1 output
* The cascode keeps the drain of XMa_on near 0.4 V. Left at pgr, DIBL in XMa_on gave about 15 mV of offset.
XMa_cn pgr pbias a_oc vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=18.1u pd=16.8u  $ wide, source about 0.2 V below pbias

* DUMP BUFFER (in+ out, in- dump, output dump)
XMb_nt b_tn ib_cp vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 10 uA tail
XMb_n1 b_x1 out b_tn vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.38u  $ weak inversion for headroom at out 0.9 V, small gate area on out
XMb_n2 b_x2 dump b_tn vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.38u  $ matched pair
XMb_pt b_tp pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 10 uA tail
XMb_p1 b_y1 out b_tp b_tp sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=17.4u pd=8.38u  $ bulk on source, works down to out 0.3 V
XMb_p2 b_y2 dump b_tp b_tp sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=17.4u pd=8.38u  $ matched pair, bulk on source
XMb_d2 b_x2 b_x2 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ diode of the nMOS pair's fold
XMb_d4 b_y2 b_y2 vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ diode of the pMOS pair's fold
XMb_f1 b_y1 b_x2 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ 1:1 fold of the nMOS pair into y1
XMb_f2 b_x1 b_y2 vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1:1 fold of the pMOS pair into x1

* CLASS-AB OUTPUT
* b_x1 and b_y1 are the output gates, joined by a floating pair whose gates sit two diodes from the rails,
* so the output devices idle at tens of uA and either one can take the whole Icp.
XMb_sx b_x1 pbias vdd vdd sg13_lv_pmos w=7u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 17.5 uA, sized against XMb_sy so that the buffer's offset is near zero
XMb_sy b_y1 ib_cp vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 15 uA from the 20 uA diode
XMb_ap b_y1 b_vp b_x1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ floating pair, a few uA each at rest
XMb_an b_x1 b_vn b_y1 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half of XMb_ap's width for the stronger nMOS
XMb_rp1 b_rp b_rp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.12p ad=2.04p ps=18.8u pd=12.7u  $ eighth of XMb_op
XMb_rp2 b_vp b_vp b_rp vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ copy of XMb_ap
XMb_rps b_vp ib_cp vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 2.5 uA
XMb_rn1 b_rn b_rn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ eighth of XMb_on
XMb_rn2 b_vn b_vn b_rn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ copy of XMb_an
XMb_rns b_vn pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2.5 uA
XMb_op dump b_x1 vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12 as=22.4p ad=19.2p ps=52.5u pd=49.6u  $ sources 300 uA with 0.28 V across it at slow_hot
XMb_on dump b_y1 vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.55p ad=6.08p ps=20.4u pd=17.5u  $ sinks 300 uA with dump at 0.3 V
Xccx dump b_cx cap_cmim w=12.5u l=12.5u  $ 0.25 pF Miller capacitor to the pMOS gate
Xrcx b_cx b_x1 vss rppd w=1u l=7.7u  $ 2 kohm, moves the zero into the left half-plane
Xccy dump b_cy cap_cmim w=12.5u l=12.5u  $ 0.25 pF Miller capacitor to the nMOS gate
Xrcy b_cy b_y1 vss rppd w=1u l=7.7u  $ 2 kohm, as on the pMOS side
Xcdump dump vss cap_cmim w=25.5u l=25.5u  $ 1 pF, takes the kick of a short one-sided pulse
Xwdump dump vss cparasitic c=10f

* HOLD TRANSMISSION GATE
XMhn out hold vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ a few kohm on, off leakage far below 1 nA at 105 C
XMhp out holdb vmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2x for the weaker pMOS
Xwout out vss cparasitic c=20f

.ends cp
