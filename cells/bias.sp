.subckt bias vdd vss en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi

* ENABLE INVERTER
* minimum logic sizes, it only drives switch gates
XMPI enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNI enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CORE
* MN1 runs near 1.6 uA per um of width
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

* PTAT LOOP
* Weak-inversion loop, its current is n*Vt*ln(4)/R2 (about 3 uA). Its share of the outputs
* cancels the fall of the core's Vgs/R with heat, which the corners alone do not cancel at the
* crossings (ff at 105 C, ss at -40 C).
XMN5 nb nb vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMN6 pptat nb rs2 vss sg13_lv_nmos w=64u l=1u ng=16 as=13.4p ad=12.2p ps=78.68u pd=70.08u ; four times MN5
XMP5 pptat pptat vdd vdd sg13_lv_pmos w=3.2u l=2u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u
XMP6 nb pptat vdd vdd sg13_lv_pmos w=3.2u l=2u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u
.param r2length=100u ; R2, 26 kohm
Xr2 rs2 vss vss rppd w=1u l={r2length}
* The start-up leg injects here too, while sense is low.
XMSU2 nb sense startsrc vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT SUM
* The output diode sums a copy of the core's current and one of the PTAT loop's, about two to one.
* ctatwidth sets the core's share and r2length the PTAT share.
.param ctatwidth=3.95u
XMSC psum vgs vss vss sg13_lv_nmos w={ctatwidth} l=1u ng=1 as={ctatwidth*0.34u} ad={ctatwidth*0.34u} ps={2*ctatwidth+0.68u} pd={2*ctatwidth+0.68u}
XMSPT psum nb vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; equal to MN5
XMSD psum psum vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; equal to MP3
Xcps vdd psum cap_cmim w=18u l=18u

* SHUTDOWN
* minimum switches, they only hold nodes with en low
XMPD1 pgate en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND1 gate2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND3 sense enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD3 pptat en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND4 nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD4 psum en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* CURRENT OUTPUTS
* 2.05 times the sum, 20 uA at tt
XMO2 ib_vco psum vdd vdd sg13_lv_pmos w=16.4u l=2u ng=4 as=4.35p ad=3.12p ps=26.72u pd=17.92u
XMO3 ib_cml psum vdd vdd sg13_lv_pmos w=16.4u l=2u ng=4 as=4.35p ad=3.12p ps=26.72u pd=17.92u
XMO4 ib_buf psum vdd vdd sg13_lv_pmos w=16.4u l=2u ng=4 as=4.35p ad=3.12p ps=26.72u pd=17.92u
XMO5 ib_mon psum vdd vdd sg13_lv_pmos w=16.4u l=2u ng=4 as=4.35p ad=3.12p ps=26.72u pd=17.92u

* PUMP CURRENT TRIM
* ib_cp is 3, 4, 5 or 6 fingers of the output device (0.75 to 1.5 times 20 uA for icp = 0 to 3).
* The fixed leg has an always-on switch so that every leg sees the same drop.
XMIP0 icp0b icp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN0 icp0b icp0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP1 icp1b icp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN1 icp1b icp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO1 cp_fixed psum vdd vdd sg13_lv_pmos w=12.3u l=2u ng=3 as=2.95p ad=2.95p ps=17.84u pd=17.84u
XMO1A cp_step0 psum vdd vdd sg13_lv_pmos w=4.1u l=2u ng=1 as=1.39p ad=1.39p ps=8.88u pd=8.88u
XMO1B cp_step1 psum vdd vdd sg13_lv_pmos w=8.2u l=2u ng=2 as=2.79p ad=1.56p ps=17.76u pd=8.96u
XMS1 ib_cp vss cp_fixed vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 1 um per finger
XMS1A ib_cp icp0b cp_step0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1B ib_cp icp1b cp_step1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* REFERENCE STRING
* One rppd string across vdd, so every tap is a fixed share of vdd. Each quarter of the string is
* 6 kohm, and the quarters next to vmid are split at the accept taps. The body lengths leave out
* the contact resistance at both ends of each piece, and the top quarter leaves out the switch.
.param accept=0.15 ; accept window half-width as a share of vdd
.param rquarter=6k
.param rcontact=17.5 ; per end at w = 2 um
.param rswitch=45 ; MPS on at tt
.param lohm={2.006u/260}
XMPS string_top enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; off with en low
Xrs5 string_top vref_hi vss rppd w=2u l={(rquarter - rswitch - 2*rcontact)*lohm}
Xrs4 vref_hi vacc_hi vss rppd w=2u l={(rquarter*(0.25 - accept)/0.25 - 2*rcontact)*lohm}
Xrs3 vacc_hi mid_tap vss rppd w=2u l={(rquarter*accept/0.25 - 2*rcontact)*lohm}
Xrs2 mid_tap vacc_lo vss rppd w=2u l={(rquarter*accept/0.25 - 2*rcontact)*lohm}
Xrs1 vacc_lo vref_lo vss rppd w=2u l={(rquarter*(0.25 - accept)/0.25 - 2*rcontact)*lohm}
Xrs0 vref_lo vss vss rppd w=2u l={(rquarter - 2*rcontact)*lohm}

* VMID BUFFER
* Two-stage follower, so the hold path can charge the loop filter without pulling the string's
* centre tap. Tail and sink copy MN1 from its gate.
XMBT buf_tail vgs vss vss sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; 40 uA
XMBA buf_a vmid buf_tail vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; weak inversion, 20 uA for the noise
XMBB buf_o1 mid_tap buf_tail vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMBC buf_a buf_a vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; equal to MBP, so no systematic offset
XMBD buf_o1 buf_a vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMBP vmid buf_o1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 20 uA, sources the filter's charge
XMBN vmid vgs vss vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 20 uA sink
* 4 pF Miller capacitor with a 15 kohm zero resistor
Xrc buf_o1 buf_zero vss rppd w=1u l=57u
Xcc buf_zero vmid cap_cmim w=51.6u l=51.6u
* 1 pF on vmid keeps 70 degrees of margin without the hold load
Xcl vmid vss cap_cmim w=26u l=26u
XMBS buf_o1 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; off with en low
XMBL vmid enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
Xw10 vacc_lo vss cparasitic c=10f
Xw11 vacc_hi vss cparasitic c=10f
Xw12 mid_tap vss cparasitic c=5f
Xw13 en vss cparasitic c=5f
Xw14 icp0 vss cparasitic c=5f
Xw15 icp1 vss cparasitic c=5f
.ends bias
