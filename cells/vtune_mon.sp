.subckt vtune_mon vdd vss vtune ib_mon vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi

* BIAS
XMB1 ib_mon ib_mon vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA diode, pin near 0.45 V
XMB2 pbias ib_mon vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; quarter of XMB1, 5 uA
XMB3 pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pMOS reference for the low side

* LOW COMPARATOR
* A pMOS pair, because vref_lo at 0.3 V leaves no headroom for an nMOS tail. Its wells
* are tied to the tail to gain headroom and to bootstrap the gate-to-well capacitance.
* The vtune device drains into the mirror diode, so its drain barely moves and neither
* Miller capacitance nor kickback reaches vtune. While the output is asserted the switch
* adds two units to the mirror, which moves the trip point by about 10 mV.
XML0 tail_lo pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 4x XMB3, 20 uA
XML1 a_lo vtune tail_lo tail_lo sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um2 gate keeps cin low
XML2 b_lo vref_lo tail_lo tail_lo sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XML1
XML3 a_lo a_lo vss vss sg13_lv_nmos w=5u l=0.5u ng=25 as=0.884p ad=0.884p ps=14.04u pd=14.04u ; 25 units of 0.2u, diode on the vtune side
XML4 b_lo a_lo vss vss sg13_lv_nmos w=4.8u l=0.5u ng=24 as=0.884p ad=0.816p ps=14.04u pd=12.96u ; 24 units, mirror ratio 0.96
XML5 h_lo a_lo vss vss sg13_lv_nmos w=0.4u l=0.5u ng=2 as=0.136p ad=0.068p ps=2.16u pd=1.08u ; 2 units lift the ratio to 1.04
XML6 b_lo f_lo h_lo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hysteresis switch
XML7 d_lo pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA
XML8 d_lo b_lo vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; current density of XML3
XML9 e_lo d_lo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, light load
XML10 e_lo d_lo vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, light load
XML11 vt_lo e_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic input and wire
XML12 vt_lo e_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic input and wire
* The switch has its own inverter so that the load on vt_lo stays out of the loop.
XML13 f_lo e_lo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives only XML6
XML14 f_lo e_lo vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives only XML6
* HIGH COMPARATOR
XMH0 tail_hi ib_mon vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; equal to XMB1, 20 uA
XMH1 a_hi vtune tail_hi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 um2 gate keeps cin low
XMH2 b_hi vref_hi tail_hi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMH1
XMH3 a_hi a_hi vdd vdd sg13_lv_pmos w=4.4u l=0.5u ng=22 as=0.816p ad=0.748p ps=12.96u pd=11.88u ; 22 units of 0.2u, diode on the vtune side
XMH4 b_hi a_hi vdd vdd sg13_lv_pmos w=4.2u l=0.5u ng=21 as=0.748p ad=0.748p ps=11.88u pd=11.88u ; 21 units, mirror ratio 0.955
XMH5 h_hi a_hi vdd vdd sg13_lv_pmos w=0.4u l=0.5u ng=2 as=0.136p ad=0.068p ps=2.16u pd=1.08u ; 2 units lift the ratio to 1.045
XMH6 b_hi f_hi h_hi vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hysteresis switch
XMH7 d_hi ib_mon vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2.5 uA
XMH8 d_hi b_hi vdd vdd sg13_lv_pmos w=1.1u l=0.5u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u ; current density of XMH3
XMH9 e_hi d_hi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, light load
XMH10 e_hi d_hi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, light load
XMH11 f_hi e_hi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives XMH6 and XMH13/14
XMH12 f_hi e_hi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives XMH6 and XMH13/14
XMH13 vt_hi f_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic input and wire
XMH14 vt_hi f_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic input and wire

* ACCEPT LOW COMPARATOR
XMAL0 tail_alo pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 4x XMB3, 20 uA
XMAL1 a_alo vtune tail_alo tail_alo sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um2 gate keeps cin low
XMAL2 b_alo vacc_lo tail_alo tail_alo sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMAL1
XMAL3 a_alo a_alo vss vss sg13_lv_nmos w=5u l=0.5u ng=25 as=0.884p ad=0.884p ps=14.04u pd=14.04u ; 25 units of 0.2u, diode on the vtune side
XMAL4 b_alo a_alo vss vss sg13_lv_nmos w=4.8u l=0.5u ng=24 as=0.884p ad=0.816p ps=14.04u pd=12.96u ; 24 units, mirror ratio 0.96
XMAL5 h_alo a_alo vss vss sg13_lv_nmos w=0.4u l=0.5u ng=2 as=0.136p ad=0.068p ps=2.16u pd=1.08u ; 2 units lift the ratio to 1.04
XMAL6 b_alo f_alo h_alo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hysteresis switch
XMAL7 d_alo pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA
XMAL8 d_alo b_alo vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; current density of XMAL3
XMAL9 e_alo d_alo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, light load
XMAL10 e_alo d_alo vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, light load
XMAL11 va_lo e_alo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic input and wire
XMAL12 va_lo e_alo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic input and wire
XMAL13 f_alo e_alo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives only XMAL6
XMAL14 f_alo e_alo vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives only XMAL6

* ACCEPT HIGH COMPARATOR
XMAH0 tail_ahi ib_mon vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; equal to XMB1, 20 uA
XMAH1 a_ahi vtune tail_ahi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 um2 gate keeps cin low
XMAH2 b_ahi vacc_hi tail_ahi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMAH1
XMAH3 a_ahi a_ahi vdd vdd sg13_lv_pmos w=4.4u l=0.5u ng=22 as=0.816p ad=0.748p ps=12.96u pd=11.88u ; 22 units of 0.2u, diode on the vtune side
XMAH4 b_ahi a_ahi vdd vdd sg13_lv_pmos w=4.2u l=0.5u ng=21 as=0.748p ad=0.748p ps=11.88u pd=11.88u ; 21 units, mirror ratio 0.955
XMAH5 h_ahi a_ahi vdd vdd sg13_lv_pmos w=0.4u l=0.5u ng=2 as=0.136p ad=0.068p ps=2.16u pd=1.08u ; 2 units lift the ratio to 1.045
XMAH6 b_ahi f_ahi h_ahi vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hysteresis switch
XMAH7 d_ahi ib_mon vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2.5 uA
XMAH8 d_ahi b_ahi vdd vdd sg13_lv_pmos w=1.1u l=0.5u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u ; current density of XMAH3
XMAH9 e_ahi d_ahi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, light load
XMAH10 e_ahi d_ahi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, light load
XMAH11 f_ahi e_ahi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives XMAH6 and XMAH13/14
XMAH12 f_ahi e_ahi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives XMAH6 and XMAH13/14
XMAH13 va_hi f_ahi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic input and wire
XMAH14 va_hi f_ahi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic input and wire

* WIRE LOADS
Xw1 vtune vss cparasitic c=4f ; runs to four input pairs
Xw2 ib_mon vss cparasitic c=4f ; five mirror gates across the cell
Xw3 pbias vss cparasitic c=3f ; four gates in the two pMOS-input comparators
Xw4 vref_lo vss cparasitic c=1f ; inside the cell only
Xw5 vref_hi vss cparasitic c=1f ; inside the cell only
Xw6 vacc_lo vss cparasitic c=1f ; inside the cell only
Xw7 vacc_hi vss cparasitic c=1f ; inside the cell only
Xw8 vt_lo vss cparasitic c=2f ; to the cell edge
Xw9 vt_hi vss cparasitic c=2f ; to the cell edge
Xw10 va_lo vss cparasitic c=2f ; to the cell edge
Xw11 va_hi vss cparasitic c=2f ; to the cell edge

.ends vtune_mon
