* UNIT PAIR
* The switch drains (shared middle diffusion) face the tank, to keep the tank's own capacitance low.
.subckt vco_core_pair tank_p tank_n en vss
XMsp tank_p en dp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; wider does not raise the loop gain, it only adds loss
XMsn tank_n en dn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; same as XMsp
XMp dp tank_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; largest W with W*L <= 0.2 um2
XMn dn tank_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; same as XMp
.ends vco_core_pair

.subckt vco_core vdd vss tank_p tank_n ct vtune b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vco_en ib_vco

* PAIR ARRAY
Xpair0 tank_p tank_n m0 vss vco_core_pair
Xpair1 tank_p tank_n m1 vss vco_core_pair
Xpair2 tank_p tank_n m2 vss vco_core_pair
Xpair3 tank_p tank_n m3 vss vco_core_pair
Xpair4 tank_p tank_n m4 vss vco_core_pair
Xpair5 tank_p tank_n m5 vss vco_core_pair
Xpair6 tank_p tank_n m6 vss vco_core_pair
Xpair7 tank_p tank_n m7 vss vco_core_pair
Xpair8 tank_p tank_n m8 vss vco_core_pair
Xpair9 tank_p tank_n m9 vss vco_core_pair
Xpair10 tank_p tank_n m10 vss vco_core_pair
Xpair11 tank_p tank_n m11 vss vco_core_pair
Xpair12 tank_p tank_n m12 vss vco_core_pair
Xpair13 tank_p tank_n m13 vss vco_core_pair
Xpair14 tank_p tank_n m14 vss vco_core_pair
Xpair15 tank_p tank_n m15 vss vco_core_pair
Xcfix tank_p tank_n cap_cmim w=9.9u l=9.9u  ; 147 fF across the tank, centres the bank on 6.4 GHz
Xwp tank_p vss cparasitic c=20f  ; tank rail along the array
Xwn tank_n vss cparasitic c=20f

* TAIL MIRROR
XMbias ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 20 uA diode, long L for matching
XMmir pdiode ib_vco vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  ; 5x, 100 uA into the pMOS diode
XMpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=21u l=0.3u ng=7 as=4.44p ad=4.44p ps=27u pd=27u  ; unit of the tail, 3 um fingers
Xrfilt pdiode pgate vss rppd w=0.5u l=96u  ; 50 k, filter corner near 300 kHz
Xcfilt pgate vdd cap_cmim w=81.6u l=81.6u  ; 10 pF to vdd, the tail's Vsg reference
XMtail tail pgate vdd vdd sg13_lv_pmos w=525u l=0.3u ng=175 as=100p ad=100p ps=595u pd=595u  ; 25x for 2.5 mA, the most that keeps fast_cold peaks under 1.45 V
Xwt tail vss cparasitic c=10f

* ENABLE
* vco_en opens the tail's output only, so the gate filter stays charged while the core is off.
XMeninvp en_b vco_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static inverter
XMeninvn en_b vco_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMen ct en_b tail vdd sg13_lv_pmos w=200u l=0.13u ng=50 as=39.2p ad=38p ps=228u pd=219u  ; about 30 mV drop at 2.5 mA

* The tail current is steered into a dummy load while vco_en is low, so the tail's drain stays
* near its running voltage. Left open, the drain rises to vdd and the change in the tail's
* Cgd kicks the 10 pF gate filter, which then holds the current 12% high for about 1 us.
XMdump dump vco_en tail vdd sg13_lv_pmos w=200u l=0.13u ng=50 as=39.2p ad=38p ps=228u pd=219u  ; twin of XMen
XMdumpload dump dump vss vss sg13_lv_nmos w=30u l=0.13u ng=20 as=6.15p ad=5.7p ps=41.2u pd=37.6u  ; 20 unit widths, near the tank's common mode at 2.5 mA
Xwc ct vss cparasitic c=10f

* BAND BANK
* Off-state bank nodes are pulled to ct, near the tank's common mode, so an off switch
* stays off on the negative swing. The pull-up pMOS draws no DC from ct.
XMbinvp0 bias0 b0 ct ct sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bias only, no DC load
XMbinvn0 bias0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcb0p tank_p bp0 cap_cmim w=3.47u l=3.47u  ; 18 fF, about 65 MHz a step with the off-state remainder
Xcb0n tank_n bn0 cap_cmim w=3.47u l=3.47u
XMb0 bp0 b0 bn0 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u  ; Q near 40 for the unit cap
Xrb0p bp0 bias0 vss rppd w=0.5u l=77u  ; 40 k
Xrb0n bn0 bias0 vss rppd w=0.5u l=77u

XMbinvp1 bias1 b1 ct ct sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbinvn1 bias1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcb1p tank_p bp1 cap_cmim w=4.91u l=4.91u  ; 2x unit
Xcb1n tank_n bn1 cap_cmim w=4.91u l=4.91u
XMb1 bp1 b1 bn1 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u  ; 2x unit
Xrb1p bp1 bias1 vss rppd w=0.5u l=77u
Xrb1n bn1 bias1 vss rppd w=0.5u l=77u

XMbinvp2 bias2 b2 ct ct sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbinvn2 bias2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcb2p tank_p bp2 cap_cmim w=6.94u l=6.94u  ; 4x unit
Xcb2n tank_n bn2 cap_cmim w=6.94u l=6.94u
XMb2 bp2 b2 bn2 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u  ; 4x unit
Xrb2p bp2 bias2 vss rppd w=0.5u l=77u
Xrb2n bn2 bias2 vss rppd w=0.5u l=77u

XMbinvp3 bias3 b3 ct ct sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbinvn3 bias3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcb3p tank_p bp3 cap_cmim w=9.61u l=9.61u  ; 8x unit less 4%, evens the step at the MSB
Xcb3n tank_n bn3 cap_cmim w=9.61u l=9.61u
XMb3 bp3 b3 bn3 vss sg13_lv_nmos w=64u l=0.13u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u  ; 8x unit
Xrb3p bp3 bias3 vss rppd w=0.5u l=77u
Xrb3n bn3 bias3 vss rppd w=0.5u l=77u

* VARACTOR
* Channel side on vtune and gate on a fixed bias, so a higher vtune depletes the channel and raises f.
Xcvp tank_p gp cap_cmim w=8.94u l=8.94u  ; 120 fF, sets the gate swing near 0.7 of the tank's
Xcvn tank_n gn cap_cmim w=8.94u l=8.94u
XMvp vtune gp vtune vss sg13_lv_nmos w=14u l=0.5u ng=7 as=2.96p ad=2.96p ps=19u pd=19u  ; 85 fF in inversion
XMvn vtune gn vtune vss sg13_lv_nmos w=14u l=0.5u ng=7 as=2.96p ad=2.96p ps=19u pd=19u
Xrvp gp vgate vss rppd w=0.5u l=19u  ; 10 k, low noise at a small Q cost
Xrvn gn vgate vss rppd w=0.5u l=19u
Xrvtop vdd vgate vss rppd w=0.5u l=154u  ; 80 k
Xrvbot vgate vss vss rppd w=0.5u l=288u  ; 150 k, vgate near 0.65 vdd to keep gate peaks low
Xcvg vgate vss cap_cmim w=81.6u l=81.6u  ; 10 pF, divider noise corner near 300 kHz
Xwv vtune vss cparasitic c=5f

.ends vco_core
