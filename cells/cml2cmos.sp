.subckt cml2cmos vdd vss inp inn ib_buf out outb

* BIAS
XMB ib_buf ib_buf vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror reference, pin near 0.5 V at 10 uA
XMTI taili ib_buf vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=2.73p ad=2.73p ps=14.6u pd=14.6u $ 12 units, 120 uA
XMT tail ib_buf vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=29.3u pd=29.3u $ 24 units, 240 uA
Xrb1 vdd bias vss rppd w=0.4u l=40u $ 26 k upper, gate bias 0.65 of vdd
Xrb2 bias vss vss rppd w=0.4u l=74u $ 48 k lower
Xcb bias vss cap_cmim w=8.2u l=8.2u $ 100 fF keeps the gate bias quiet

* INPUT COUPLING
* The divider's common mode is anywhere from 0.6 to 1.0 V, so the input pair is biased on its own behind MIM caps.
Xcgp inip inp cap_cmim w=8.2u l=8.2u $ 100 fF, large against the pair's gate
Xcgn inin inn cap_cmim w=8.2u l=8.2u
Xrgp inip bias vss rppd w=0.4u l=30.8u $ 20 k, corner near 80 MHz
Xrgn inin bias vss rppd w=0.4u l=30.8u

* INPUT PAIR
* A narrow first pair keeps the load on the divider under 10 fF. Its drains are crossed, so gatep follows inp.
XMIP gaten inip taili vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half the second pair, sets the input capacitance
XMIN gatep inin taili vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xrip vdd gatep vss rppd w=0.5u l=13.5u $ 7 k, common mode near 0.65 of vdd for the second pair
Xrin vdd gaten vss rppd w=0.5u l=13.5u

* PREAMPLIFIER
XMAP ampn gatep tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u $ gain near 2 at slow_hot
XMAN ampp gaten tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
Xrlp vdd ampp vss rppd w=1u l=15.4u $ 4 k, 0.9 V pp each side at most
Xrln vdd ampn vss rppd w=1u l=15.4u

* CHAIN COUPLING
Xcp ap ampp cap_cmim w=8.2u l=8.2u $ 100 fF, large against the gate it feeds
Xcn an ampn cap_cmim w=8.2u l=8.2u
Xrp ap bp vss rppd w=0.4u l=61.5u $ 40 k, corner well below 1 GHz with the stage gain
Xrn an bn vss rppd w=0.4u l=61.5u

* LINEAR GAIN STAGES
* Every inverter uses 1.5 um nMOS and 2.55 um pMOS fingers, so all trip points match the self-biased first stage.
* The 1.7 ratio centres the duty between tt and slow_hot, and the duty moves about 1% for 1% of ratio there.
XM1P bp ap vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u $ unit, held at its trip point by Xrp
XM1N bp ap vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
XM2P bn an vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
XM2N bn an vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM3P cp bp vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u $ fanout 1 keeps gain near 2 at slow_hot
XM3N cp bp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4P cn bn vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
XM4N cn bn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM5P dp cp vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u $ last small-signal stage
XM5N dp cp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM6P dn cn vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
XM6N dn cn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* PREDRIVERS
XM7P ep dp vdd vdd sg13_lv_pmos w=7.65u l=0.13u ng=3 as=1.84p ad=1.84p ps=11.6u pd=11.6u $ three units, fanout 2 to the driver
XM7N ep dp vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u
XM8P en dn vdd vdd sg13_lv_pmos w=7.65u l=0.13u ng=3 as=1.84p ad=1.84p ps=11.6u pd=11.6u
XM8N en dn vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u
Xwep ep vss cparasitic c=3f $ route to the driver gates
Xwen en vss cparasitic c=3f

* OUTPUT DRIVERS
* The preamplifier and the chain invert six times in all, so out follows inp through the an side.
XM11P out en vdd vdd sg13_lv_pmos w=15.3u l=0.13u ng=6 as=3.29p ad=3.29p ps=20.4u pd=20.4u $ six units for 150 fF
XM11N out en vss vss sg13_lv_nmos w=9u l=0.13u ng=6 as=1.94p ad=1.94p ps=13.1u pd=13.1u
XM12P outb ep vdd vdd sg13_lv_pmos w=15.3u l=0.13u ng=6 as=3.29p ad=3.29p ps=20.4u pd=20.4u
XM12N outb ep vss vss sg13_lv_nmos w=9u l=0.13u ng=6 as=1.94p ad=1.94p ps=13.1u pd=13.1u
Xwout out vss cparasitic c=4f $ driver to pin
Xwoutb outb vss cparasitic c=4f

.ends cml2cmos
