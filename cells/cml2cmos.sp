.subckt cml2cmos vdd vss inp inn ib_buf out outb

* BIAS
XMB ib_buf ib_buf vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror reference, pin near 0.5 V at 10 uA
XMT tail ib_buf vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=29.3u pd=29.3u $ 24 units, 240 uA tail
Xrb1 vdd bias vss rppd w=0.4u l=40u $ 26 k upper, gate bias 0.65 of vdd
Xrb2 bias vss vss rppd w=0.4u l=74u $ 48 k lower
Xcb bias vss cap_cmim w=8.2u l=8.2u $ 100 fF keeps the gate bias quiet

* INPUT COUPLING
* The divider's common mode is anywhere from 0.6 to 1.0 V, so the pair is biased on its own behind MIM caps.
Xcgp gatep inp cap_cmim w=8.2u l=8.2u $ 100 fF, large against the pair's gate
Xcgn gaten inn cap_cmim w=8.2u l=8.2u $ same as Xcgp
Xrgp gatep bias vss rppd w=0.4u l=30.8u $ 20 k, corner near 80 MHz
Xrgn gaten bias vss rppd w=0.4u l=30.8u $ same as Xrgp

* PREAMPLIFIER
* The inverters alone reach too little swing at slow_hot from 0.4 V pp, so a resistor-loaded pair comes first.
XMAP ampn gatep tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u $ gain near 2 at slow_hot, wider costs input capacitance
XMAN ampp gaten tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u $ same as XMAP
Xrlp vdd ampp vss rppd w=1u l=15.4u $ 4 k, 0.9 V pp each side at most
Xrln vdd ampn vss rppd w=1u l=15.4u $ same as Xrlp

* CHAIN COUPLING
Xcp ap ampp cap_cmim w=8.2u l=8.2u $ 100 fF, large against the gate it feeds
Xcn an ampn cap_cmim w=8.2u l=8.2u $ same as Xcp
Xrp ap bp vss rppd w=0.4u l=61.5u $ 40 k, corner well below 1 GHz with the stage gain
Xrn an bn vss rppd w=0.4u l=61.5u $ same as Xrp

* LINEAR GAIN STAGES
* Every inverter uses 1.5 um nMOS and 2.7 um pMOS fingers, so all trip points match the self-biased first stage.
XM1P bp ap vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ unit, held at its trip point by Xrp
XM1N bp ap vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit, held at its trip point by Xrp
XM2P bn an vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ mirror of XM1P
XM2N bn an vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ mirror of XM1N
XM3P cp bp vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ fanout 1 keeps gain near 2 at slow_hot
XM3N cp bp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fanout 1 keeps gain near 2 at slow_hot
XM4P cn bn vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ mirror of XM3P
XM4N cn bn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ mirror of XM3N
XM5P dp cp vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ fanout 1, last small-signal stage
XM5N dp cp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fanout 1, last small-signal stage
XM6P dn cn vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ mirror of XM5P
XM6N dn cn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ mirror of XM5N

* PREDRIVERS
XM7P ep dp vdd vdd sg13_lv_pmos w=8.1u l=0.13u ng=3 as=1.94p ad=1.94p ps=12.2u pd=12.2u $ three units, fanout 2 to the driver
XM7N ep dp vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u $ three units, fanout 2 to the driver
XM8P en dn vdd vdd sg13_lv_pmos w=8.1u l=0.13u ng=3 as=1.94p ad=1.94p ps=12.2u pd=12.2u $ mirror of XM7P
XM8N en dn vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u $ mirror of XM7N

Xwep ep vss cparasitic c=3f $ route to the driver gates
Xwen en vss cparasitic c=3f $ route to the driver gates

* OUTPUT DRIVERS
* The pair and the chain invert six times in all, so out follows inp through the an side.
XM11P out en vdd vdd sg13_lv_pmos w=16.2u l=0.13u ng=6 as=3.48p ad=3.48p ps=21.5u pd=21.5u $ six units for 150 fF
XM11N out en vss vss sg13_lv_nmos w=9u l=0.13u ng=6 as=1.94p ad=1.94p ps=13.1u pd=13.1u $ six units for 150 fF
XM12P outb ep vdd vdd sg13_lv_pmos w=16.2u l=0.13u ng=6 as=3.48p ad=3.48p ps=21.5u pd=21.5u $ mirror of XM11P
XM12N outb ep vss vss sg13_lv_nmos w=9u l=0.13u ng=6 as=1.94p ad=1.94p ps=13.1u pd=13.1u $ mirror of XM11N
Xwout out vss cparasitic c=4f $ driver to pin
Xwoutb outb vss cparasitic c=4f $ driver to pin

.ends cml2cmos
