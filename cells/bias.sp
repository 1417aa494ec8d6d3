.subckt bias vdd vss en ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi

* ENABLE INVERTER
* minimum logic sizes, it only drives switch gates
XMPI enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNI enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CORE
* MN1 runs near 1.6 uA per um of width. There its Vgs falls with heat about as much as the
* slow and fast corners raise and lower Vth, so slow_hot and fast_cold land within 6 mV of tt.
XMN1 gate2 vgs vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* follower for 10 uA, wide enough to keep gate2 below 0.9 V at slow_hot
XMN2 pgate gate2 vgs vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* unit pMOS, 10 uA near 0.15 V overdrive, L = 2 um for output resistance
XMP3 pgate pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4 gate2 pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* R1, 32 kohm for 10 uA from Vgs of MN1
Xr1a vgs r1mid vss rppd w=1u l=62.5u
Xr1b r1mid vss vss rppd w=1u l=62.5u
* 0.5 pF holds the mirror gate to vdd, 50 fF makes gate2 the core's dominant pole
Xcpg vdd pgate cap_cmim w=18u l=18u
Xcg2 gate2 vss cap_cmim w=6u l=6u

* START-UP LEG
* With en low, sense is held at vss. When en rises, MSU injects into gate2 until MSP, half the
* core's current, lifts sense over the weak MSN. The inverter then turns MSN off, so sense goes
* to vdd and the whole leg carries no current while the core runs.
XMSP sense pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long and narrow for a sink of 1 to 2 uA, well under the 5 uA of MSP
XMSN sense senseb vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* minimum inverter, it only drives the gate of MSN
XMSIP senseb sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSIN senseb sense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 100 fF slows sense so MSU has started the core before the inverter flips
Xcsense sense vss cap_cmim w=8u l=8u
* a few tens of uA into gate2, enough to start the core within 50 ns
XMSU gate2 sense startsrc vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* series switch, twice the width of MSU so it adds little drop
XMSS startsrc enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SHUTDOWN
* minimum switches, they only hold nodes with en low
XMPD1 pgate en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD2 pdrive en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND1 gate2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND2 amp_out enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND3 sense enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* STRING AMPLIFIER
* half a unit for a 5 uA tail
XMPT tail pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pMOS pair because both inputs sit near 0.3 V, 2.5 uA each in moderate inversion
XMPA mirror vgs tail vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB amp_out feedback tail vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* load mirror, same current density as MNCS
XMNA mirror mirror vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB amp_out mirror vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 pF on amp_out sets the dominant pole, 32 kohm puts its zero on the pole of vmid with 1 pF
Xrz amp_out zero vss rppd w=1u l=122u
Xcc zero vss cap_cmim w=26u l=26u

* STRING DRIVER
* about 5 uA, twice the load's current, so amp_out sits near the mirror voltage
XMNCS pdrive amp_out vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPDI pdrive pdrive vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4x the diode for 20 uA, still saturated with 0.24 V across it at 1.14 V
XMPP vref_hi pdrive vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* REFERENCE STRING
* feedback is forced to Vgs of MN1 (about 311 mV), so vref_lo sits 3.7% below it and
* vmid and vref_hi are 2x and 3x vref_lo. Lengths include the head resistance of each piece.
Xrs3 vref_hi vmid vss rppd w=1u l=57u
Xrs2 vmid feedback vss rppd w=1u l=54.83u
Xrs1 feedback vref_lo vss rppd w=1u l=1.88u
Xrs0 vref_lo vss vss rppd w=1u l=57u

* CURRENT OUTPUTS
* two units plus 2.5%, which centres 20 uA between slow_hot and fast_cold
XMO1 ib_cp pgate vdd vdd sg13_lv_pmos w=16.4u l=2u ng=4 as=4.35p ad=3.12p ps=26.72u pd=17.92u
XMO2 ib_vco pgate vdd vdd sg13_lv_pmos w=16.4u l=2u ng=4 as=4.35p ad=3.12p ps=26.72u pd=17.92u
XMO3 ib_cml pgate vdd vdd sg13_lv_pmos w=16.4u l=2u ng=4 as=4.35p ad=3.12p ps=26.72u pd=17.92u
XMO4 ib_buf pgate vdd vdd sg13_lv_pmos w=16.4u l=2u ng=4 as=4.35p ad=3.12p ps=26.72u pd=17.92u
XMO5 ib_mon pgate vdd vdd sg13_lv_pmos w=16.4u l=2u ng=4 as=4.35p ad=3.12p ps=26.72u pd=17.92u

* WIRES
Xw1 pgate vss cparasitic c=20f
Xw2 ib_cp vss cparasitic c=20f
Xw3 ib_vco vss cparasitic c=20f
Xw4 ib_cml vss cparasitic c=20f
Xw5 ib_buf vss cparasitic c=30f
Xw6 ib_mon vss cparasitic c=20f
Xw7 vmid vss cparasitic c=20f
Xw8 vref_lo vss cparasitic c=10f
Xw9 vref_hi vss cparasitic c=10f
Xw10 en vss cparasitic c=5f
.ends bias
