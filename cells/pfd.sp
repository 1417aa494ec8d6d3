.subckt pfd vdd vss ref fb up upb dn dnb

* INPUT BUFFERS
* Each side's devices are four times their speed-sized widths, the flip-flops eight times, because at the
* speed-sized widths the kit's mismatch spread up against dn by 12 ps (one sigma) at slow_hot. The output
* inverters keep the edge that the pump's drivers were matched to.
XMibu1n refb ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 6 um of gate on ref, 0.7 ps through the 100 ohm source
XMibu1p refb ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2x n for a mid-rail threshold
XMibu2n clkref refb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the flip-flop clock gates
XMibu2p clkref refb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 2x n for equal edges
Xwclkref clkref vss cparasitic c=2f

* The fb buffer repeats the ref buffer.
XMibd1n fbb fb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMibd1p fbb fb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMibd2n clkfb fbb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMibd2p clkfb fbb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
Xwclkfb clkfb vss cparasitic c=2f

* UP FLIP-FLOP
* Dynamic TSPC stage with D tied high. Node xup is precharged while clkref is low and
* pulled low by rst; qbup falls on the clkref edge and is restored high by the reset.
* Its slow nodes turned the most mismatch into skew, so its devices are the widest.
XMfu2p xup clkref vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ precharge only, loses to the reset nMOS when the two overlap
XMfu3n xup rst vss vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.7u pd=24.7u $ wide, so the reset ends near its threshold
XMfu4p qbup xup vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.7u pd=24.7u $ restores qbup quickly, part of the reset loop
XMfu5n qbup clkref sup vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.3u pd=10.3u $ kept under half of XMfu6n to limit clock feedthrough onto qbup
XMfu6n sup xup vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 2-stack on the timing edge
XMfu7n upint qbup vss vss sg13_lv_nmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.5u pd=13.5u $ its gate load also damps feedthrough on qbup
XMfu7p upint qbup vdd vdd sg13_lv_pmos w=12.8u l=0.13u ng=1 as=4.352p ad=4.352p ps=26.3u pd=26.3u $ 2x n

* UP OUTPUT SPLIT
* The true leg has one inverter where the complement leg has an always-on
* transmission gate of the same delay. A weak cross-coupled pair lines up the two.
XMou1n updrive upint vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ matched to the transmission gate
XMou1p updrive upint vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.3u pd=10.3u $ matched to the transmission gate
XMou2n upint vdd upbdrive vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ always-on pass gate, sized with the larger upb driver
XMou2p upint vss upbdrive vdd sg13_lv_pmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.5u pd=13.5u
XMou3n upbdrive updrive vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross-coupled pair, about 1/4 of the legs
XMou3p upbdrive updrive vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ weak cross-coupled pair
XMou4n updrive upbdrive vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross-coupled pair
XMou4p updrive upbdrive vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ weak cross-coupled pair
XMou5n up updrive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 fF load in about 20 ps, the edge that the pump's drivers are matched to
XMou5p up updrive vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ below 2x n, so that up rises later and the pump's UP pulse is as short as its stronger charge needs
XMou6n upb upbdrive vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ upb falls with up rising under the pump's load, so as slow as XMou5p
XMou6p upb upbdrive vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ the pump hangs 25% more gate on upb than on up

* DN FLIP-FLOP
* The dn side repeats the up side device for device.
XMfd2p xdn clkfb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMfd3n xdn rst vss vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMfd4p qbdn xdn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMfd5n qbdn clkfb sdn vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.3u pd=10.3u
XMfd6n sdn xdn vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMfd7n dnint qbdn vss vss sg13_lv_nmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.5u pd=13.5u
XMfd7p dnint qbdn vdd vdd sg13_lv_pmos w=12.8u l=0.13u ng=1 as=4.352p ad=4.352p ps=26.3u pd=26.3u

* DN OUTPUT SPLIT
* The dn split repeats the up split device for device, except that its output inverters keep 2x n.
XMod1n dndrive dnint vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMod1p dndrive dnint vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.3u pd=10.3u
XMod2n dnint vdd dnbdrive vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMod2p dnint vss dnbdrive vdd sg13_lv_pmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.5u pd=13.5u
XMod3n dnbdrive dndrive vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMod3p dnbdrive dndrive vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMod4n dndrive dnbdrive vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMod4p dndrive dnbdrive vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMod5n dn dndrive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMod5p dn dndrive vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMod6n dnb dnbdrive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMod6p dnb dnbdrive vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* RESET PATH
* The AND of up and dn is taken from its own inverters on qbup and qbdn, so
* that its load never sits on the up or dn timing path. It is a pass-gate NAND
* rather than a static NAND or NOR, because the mid node of a stack whose two
* gates switch together is kicked about 0.3 V past the rail and stays there.
* The NAND is built twice with the roles of up and dn swapped, so that rstb
* falls after the same two stages whichever input comes last.
XMr1un upres qbup vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ same load on qbup as on qbdn
XMr1up upres qbup vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.3u pd=10.3u $ 2x n
XMr1dn dnres qbdn vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ same load on qbdn as on qbup
XMr1dp dnres qbdn vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.3u pd=10.3u $ 2x n
XMr2un upresb upres vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ drives the RC driver through a pass gate
XMr2up upresb upres vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.5u pd=13.5u $ 2x n
XMr2dn dnresb dnres vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ drives the RC driver through a pass gate
XMr2dp dnresb dnres vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.5u pd=13.5u $ 2x n
XMr3un dnresb upres rstb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pass gate, carries the falling edge
XMr3up dnresb upresb rstb vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ pass gate
XMr3dn upresb dnres rstb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMr3dp upresb dnresb rstb vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMr4up rstb upres vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ holds rstb high while up is low
XMr4dp rstb dnres vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ holds rstb high while dn is low

* RESET DELAY
* Most of the reset delay is an rppd-MIM RC, which spreads less over the
* corners than gate delay. The RC node drives the reset nMOS gates directly,
* so the delay ends near their threshold, which moves little between ss hot
* and ff cold, rather than at an inverter whose slow-ramp delay would spread.
XMr5n rstdrv rstb vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ drives the RC and 24 um of reset gate
XMr5p rstdrv rstb vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.5u pd=13.5u $ 2x n
Xrdelay rstdrv rst vss rppd w=0.5u l=4u $ 8 squares, about 2.1 kohm, sets the reset width with the reset gates' 30 fF
Xcdelay rst vss cap_cmim w=3u l=3u $ 13.5 fF
Xwrst rst vss cparasitic c=5f

.ends pfd
