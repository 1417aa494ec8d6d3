* UNIT PAIR
* The switch drains (shared middle diffusion) face the tank, to keep the tank's own capacitance low.
.subckt vco_core_pair vdd tank_p tank_n en vss vsw
XMsp tank_p g dp vss sg13_lv_nmos w=7.2u l=0.13u ng=4 as=1.91p ad=1.37p ps=12.92u pd=8.72u  ; at 4 um the phase step from a kick at slow_hot is 3.7 times larger, and the noise with it
XMsn tank_n g dn vss sg13_lv_nmos w=7.2u l=0.13u ng=4 as=1.91p ad=1.37p ps=12.92u pd=8.72u
XMp dp tank_n vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2 as=1.38p ad=0.81p ps=11.66u pd=6.02u  ; ten of them give the start-up gain of 2.5 at slow_hot without a fixed pair
XMn dn tank_p vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2 as=1.38p ad=0.81p ps=11.66u pd=6.02u

* A disabled pair's inner drains are held at vss. Left floating, they are pulled below vss by the
* tank swing, and the off switch then sees about 0.18 V more than the tank's own peak.
XMip en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; static; the narrowest strip the generator takes a via on
XMin en_b en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcp dp en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; holds a node with no DC load
XMcn dn en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* The switches' gates take the gate rail, not the mask pin. A switch works as a cascode, so its
* gate level sets the pair's clip and moves the frequency by about 85 MHz/V a pair.
XMgp g en_b vsw vsw sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; its channel noise lands on g; 4 um gave 5.2 nV/rtHz at slow_hot, 16 um 2.6
XMgn g en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; about 2 nA off at ff, 105 C, where a 1 um length leaked 12.6 nA onto the rail
.ends vco_core_pair

.subckt vco_core vdd vss tank_p tank_n ct vtune b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vco_en ib_vco

* PAIR ARRAY
Xpair0 vdd tank_p tank_n m0 vss vsw vco_core_pair
Xpair1 vdd tank_p tank_n m1 vss vsw vco_core_pair
Xpair2 vdd tank_p tank_n m2 vss vsw vco_core_pair
Xpair3 vdd tank_p tank_n m3 vss vsw vco_core_pair
Xpair4 vdd tank_p tank_n m4 vss vsw vco_core_pair
Xpair5 vdd tank_p tank_n m5 vss vsw vco_core_pair
Xpair6 vdd tank_p tank_n m6 vss vsw vco_core_pair
Xpair7 vdd tank_p tank_n m7 vss vsw vco_core_pair
Xpair8 vdd tank_p tank_n m8 vss vsw vco_core_pair
Xpair9 vdd tank_p tank_n m9 vss vsw vco_core_pair
Xpair10 vdd tank_p tank_n m10 vss vsw vco_core_pair
Xpair11 vdd tank_p tank_n m11 vss vsw vco_core_pair
Xpair12 vdd tank_p tank_n m12 vss vsw vco_core_pair
Xpair13 vdd tank_p tank_n m13 vss vsw vco_core_pair
Xpair14 vdd tank_p tank_n m14 vss vsw vco_core_pair
Xpair15 vdd tank_p tank_n m15 vss vsw vco_core_pair

* GATE RAIL
* Two nMOS diodes set the switches' gate level, so it falls with temperature and at the fast corner
* and leaves the supply out. At ss, 1.14 V the leg runs out of headroom and the rail follows vdd.
* The switches' gates together tune the core by about 0.8 GHz/V, so the rail is filtered to 8.5 kHz.
XMrm rbias ib_vco vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u  ; 50 uA from the 20 uA diode, which charges the 18.75 pF in about 0.4 us while vco_en is low
XMrp rbias rbias vdd vdd sg13_lv_pmos w=10.8u l=0.3u ng=3 as=2.59p ad=2.59p ps=16.56u pd=16.56u
XMrl rstack rbias vdd vdd sg13_lv_pmos w=10.8u l=0.3u ng=3 as=2.59p ad=2.59p ps=16.56u pd=16.56u
XMr1 rstack rstack rmid vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.12p ad=0.63p ps=8.28u pd=4.06u  ; 15 uA a um, 0.98 V at ff, 1.26 V, 105 C to 1.13 V at ss, 1.14 V, -40 C
XMr2 rmid rmid vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.12p ad=0.63p ps=8.28u pd=4.06u
Xrr rstack vsw vss rppd w=0.5u l=1923u  ; 1 M, near 1.1 nV/rtHz at 1 MHz with the 18.75 pF; it also carries the switches' gate leakage
XMrfast rstack vco_en vsw vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; shorts the filter while vco_en is low, as on the tail's gate
Xcra vsw vss cap_cmim w=28.85u l=28.85u  ; 18.75 pF in fifteen units
Xcrb vsw vss cap_cmim w=28.85u l=28.85u
Xcrc vsw vss cap_cmim w=28.85u l=28.85u
Xcrd vsw vss cap_cmim w=28.85u l=28.85u
Xcre vsw vss cap_cmim w=28.85u l=28.85u
Xcrf vsw vss cap_cmim w=28.85u l=28.85u
Xcrg vsw vss cap_cmim w=28.85u l=28.85u
Xcrh vsw vss cap_cmim w=28.85u l=28.85u
Xcri vsw vss cap_cmim w=28.85u l=28.85u
Xcrj vsw vss cap_cmim w=28.85u l=28.85u
Xcrk vsw vss cap_cmim w=28.85u l=28.85u
Xcrl vsw vss cap_cmim w=28.85u l=28.85u
Xcrm vsw vss cap_cmim w=28.85u l=28.85u
Xcrn vsw vss cap_cmim w=28.85u l=28.85u
Xcro vsw vss cap_cmim w=28.85u l=28.85u

* TAIL MIRROR
XMbias ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 20 uA diode, long L for matching
XMmir pdiode ib_vco vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  ; 5x, 100 uA into the pMOS diode
XMpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=21u l=0.3u ng=7 as=4.44p ad=4.44p ps=27u pd=27u  ; unit of the tail, 3 um fingers
Xrfilt pdiode pgate vss rppd w=0.5u l=1923u  ; 1 M, filter corner near 16 kHz
Xcfilta pgate vdd cap_cmim w=57.7u l=57.7u  ; 10 pF to vdd, the tail's Vsg reference, as two caps under the MIM area limit
Xcfiltb pgate vdd cap_cmim w=57.7u l=57.7u

* The filter resistor is shorted while vco_en is low, so the gate settles with the bias cell and
* the tail is at its current when vco_en rises. Through 1 M alone the gate would take about 70 us.
XMfast pdiode en_b pgate vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; narrow, so its charge barely moves the 10 pF when it opens
XMtail tail pgate vdd vdd sg13_lv_pmos w=900u l=0.3u ng=300 as=176.9p ad=175.6p ps=1051.6u pd=1041.2u  ; 44x for 4.4 mA, the start-up gain at slow_hot against the tank's peak at fast_cold

* ENABLE
* vco_en opens the tail's output only, so the gate filter stays charged while the core is off.
XMeninvp en_b vco_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMeninvn en_b vco_en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMen ct en_b tail vdd sg13_lv_pmos w=240u l=0.13u ng=60 as=47.0p ad=45.6p ps=273.6u pd=262.8u  ; about 40 mV drop at 4.4 mA

* The tail current is steered into a dummy load while vco_en is low, so the tail's drain stays
* near its running voltage. Left open, the drain rises to vdd and the change in the tail's
* Cgd kicks the 10 pF gate filter, which then holds the current high for its 10 us time constant.
XMdump dump vco_en tail vdd sg13_lv_pmos w=240u l=0.13u ng=60 as=47.0p ad=45.6p ps=273.6u pd=262.8u
XMdumpload dump dump vss vss sg13_lv_nmos w=36u l=0.13u ng=24 as=7.38p ad=6.84p ps=49.4u pd=45.1u  ; near the tank's common mode at the tail's current

* BAND BANK
* Off-state bank nodes are pulled to ct, near the tank's common mode, so an off switch
* stays off on the negative swing. The pull-up pMOS draws no DC from ct.
XMbinvp0 bias0 b0 ct ct sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; bias only, no DC load
XMbinvn0 bias0 b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcb0p tank_p bp0 cap_cmim w=3.72u l=3.72u  ; 20.8 fF; the range covers 6.25 to 6.55 GHz with the MIM at either end
Xcb0n tank_n bn0 cap_cmim w=3.72u l=3.72u
XMb0 bp0 b0 bn0 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; Q near 40 for the unit cap
Xrb0p bp0 bias0 vss rppd w=0.5u l=77u  ; 40 k
Xrb0n bn0 bias0 vss rppd w=0.5u l=77u

XMbinvp1 bias1 b1 ct ct sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbinvn1 bias1 b1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcb1p tank_p bp1 cap_cmim w=5.06u l=5.06u  ; 2x unit less 7%
Xcb1n tank_n bn1 cap_cmim w=5.06u l=5.06u
XMb1 bp1 b1 bn1 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
Xrb1p bp1 bias1 vss rppd w=0.5u l=77u
Xrb1n bn1 bias1 vss rppd w=0.5u l=77u

XMbinvp2 bias2 b2 ct ct sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbinvn2 bias2 b2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcb2p tank_p bp2 cap_cmim w=7.04u l=7.04u  ; 4x unit less 10%, evens the step at bit 2
Xcb2n tank_n bn2 cap_cmim w=7.04u l=7.04u
XMb2 bp2 b2 bn2 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u
Xrb2p bp2 bias2 vss rppd w=0.5u l=77u
Xrb2n bn2 bias2 vss rppd w=0.5u l=77u

XMbinvp3 bias3 b3 ct ct sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbinvn3 bias3 b3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcb3p tank_p bp3 cap_cmim w=9.91u l=9.91u  ; 8x unit less 11%, evens the step at the MSB
Xcb3n tank_n bn3 cap_cmim w=9.91u l=9.91u
XMb3 bp3 b3 bn3 vss sg13_lv_nmos w=64u l=0.13u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u
Xrb3p bp3 bias3 vss rppd w=0.5u l=77u
Xrb3n bn3 bias3 vss rppd w=0.5u l=77u

* VARACTOR
* Three slices a side, each a pMOS with its gate on vtune and its source, drain and well on the
* tank through a coupling cap, biased from its own tap. Every terminal pair then sits near the tap
* less vtune, well inside 1.45 V. A higher vtune depletes the channels and raises f.
* A large well swing spreads a slice's C-V step over vtune but also pulls it down, so the low
* slice has a large coupling cap and the top slice, whose tap cannot rise above vdd, a small one.
* Each tap resistor is the only wideband noise on its slice, so it is kept at 15 k.
Xccp0 tank_p wp0 cap_cmim w=9.45u l=9.45u  ; 134 fF, well swing near 0.75 of the tank's
XMvp0 wp0 vtune wp0 wp0 sg13_lv_pmos w=9u l=0.5u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u  ; 55 fF inverted, 18 fF depleted
Xrvp0 wp0 vg0 vss rppd w=0.5u l=28u  ; 15 k
Xccn0 tank_n wn0 cap_cmim w=9.45u l=9.45u
XMvn0 wn0 vtune wn0 wn0 sg13_lv_pmos w=9u l=0.5u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
Xrvn0 wn0 vg0 vss rppd w=0.5u l=28u

Xccp1 tank_p wp1 cap_cmim w=7.75u l=7.75u  ; 90 fF
XMvp1 wp1 vtune wp1 wp1 sg13_lv_pmos w=9u l=0.5u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
Xrvp1 wp1 vg1 vss rppd w=0.5u l=28u
Xccn1 tank_n wn1 cap_cmim w=7.75u l=7.75u
XMvn1 wn1 vtune wn1 wn1 sg13_lv_pmos w=9u l=0.5u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
Xrvn1 wn1 vg1 vss rppd w=0.5u l=28u

Xccp2 tank_p wp2 cap_cmim w=7.3u l=7.3u  ; 80 fF, well swing near 0.4 of the tank's
XMvp2 wp2 vtune wp2 wp2 sg13_lv_pmos w=21u l=0.5u ng=14 as=4.44p ad=3.99p ps=29.92u pd=26.32u  ; 130 fF inverted, 42 fF depleted
Xrvp2 wp2 vg2f vss rppd w=0.5u l=28u
Xccn2 tank_n wn2 cap_cmim w=7.3u l=7.3u
XMvn2 wn2 vtune wn2 wn2 sg13_lv_pmos w=21u l=0.5u ng=14 as=4.44p ad=3.99p ps=29.92u pd=26.32u
Xrvn2 wn2 vg2f vss rppd w=0.5u l=28u

* VARACTOR BIAS STRING
* Taps at 0.45, 0.72 and 0.98 vdd from about 1 Mohm, each held by 5 pF. The top tap sits only
* 20 k below vdd, so it gets a second RC (500 k) to put its noise corner near 60 kHz as well.
Xrs3 vdd vg2 vss rppd w=0.5u l=40u
Xrs2 vg2 vg1 vss rppd w=0.5u l=520u
Xrs1 vg1 vg0 vss rppd w=0.5u l=540u
Xrs0 vg0 vss vss rppd w=0.5u l=900u
Xcs2a vg2 vss cap_cmim w=28.85u l=28.85u  ; 5 pF in four units of the generator's default size
Xcs2b vg2 vss cap_cmim w=28.85u l=28.85u
Xcs2c vg2 vss cap_cmim w=28.85u l=28.85u
Xcs2d vg2 vss cap_cmim w=28.85u l=28.85u
Xrf2 vg2 vg2f vss rppd w=0.5u l=962u  ; 500 k
Xcf2a vg2f vss cap_cmim w=28.85u l=28.85u
Xcf2b vg2f vss cap_cmim w=28.85u l=28.85u
Xcf2c vg2f vss cap_cmim w=28.85u l=28.85u
Xcf2d vg2f vss cap_cmim w=28.85u l=28.85u
Xcs1a vg1 vss cap_cmim w=28.85u l=28.85u
Xcs1b vg1 vss cap_cmim w=28.85u l=28.85u
Xcs1c vg1 vss cap_cmim w=28.85u l=28.85u
Xcs1d vg1 vss cap_cmim w=28.85u l=28.85u
Xcs0a vg0 vss cap_cmim w=28.85u l=28.85u
Xcs0b vg0 vss cap_cmim w=28.85u l=28.85u
Xcs0c vg0 vss cap_cmim w=28.85u l=28.85u
Xcs0d vg0 vss cap_cmim w=28.85u l=28.85u

.ends vco_core
