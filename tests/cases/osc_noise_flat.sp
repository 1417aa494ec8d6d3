* Flat core in the manner of Magic's extraction, for the device-group tests, never simulated.
* Devices carry numbers only; the nets inside a pair keep the instance's name.
.subckt bias vdd vss en ib_vco ib_cml
X0 ib_vco pg vdd vdd sg13_lv_pmos w=1u l=1u
X1 ib_cml pg vdd vdd sg13_lv_pmos w=1u l=1u
X2 pg vss vss rppd w=1u l=8u
.ends bias

.subckt vco_core vdd vss tank_p tank_n ct vtune b0 m0 m1 m2 vco_en ib_vco
X4 xpair0_dp m0 tank_p vss sg13_lv_nmos l=0.13u w=4u ng=2
X11 tank_n m0 xpair0_dn vss sg13_lv_nmos l=0.13u w=4u ng=2
X7 vss tank_n xpair0_dp vss sg13_lv_nmos l=0.13u w=1.5u
X8 xpair0_dn tank_p vss vss sg13_lv_nmos l=0.13u w=1.5u
X20 vdd m0 xpair0_en_b vdd sg13_lv_pmos l=0.13u w=0.6u
X21 xpair0_en_b m0 vss vss sg13_lv_nmos l=0.13u w=0.6u
X22 xpair0_dp xpair0_en_b vss vss sg13_lv_nmos l=0.13u w=0.6u
X23 vss xpair0_en_b xpair0_dn vss sg13_lv_nmos l=0.13u w=0.6u
X5 tank_p m1 xpair1_dp vss sg13_lv_nmos l=0.13u w=4u ng=2
X12 xpair1_dn m1 tank_n vss sg13_lv_nmos l=0.13u w=4u ng=2
X9 xpair1_dp tank_n vss vss sg13_lv_nmos l=0.13u w=1.5u
X10 vss tank_p xpair1_dn vss sg13_lv_nmos l=0.13u w=1.5u
X24 xpair1_en_b m1 vdd vdd sg13_lv_pmos l=0.13u w=0.6u
X25 vss m1 xpair1_en_b vss sg13_lv_nmos l=0.13u w=0.6u
X26 vss xpair1_en_b xpair1_dp vss sg13_lv_nmos l=0.13u w=0.6u
X27 xpair1_dn xpair1_en_b vss vss sg13_lv_nmos l=0.13u w=0.6u
X6 tank_p m2 xpair2_dp vss sg13_lv_nmos l=0.13u w=4u ng=2
X13 tank_n m2 xpair2_dn vss sg13_lv_nmos l=0.13u w=4u ng=2
X14 xpair2_dp tank_n vss vss sg13_lv_nmos l=0.13u w=1.5u
X15 xpair2_dn tank_p vss vss sg13_lv_nmos l=0.13u w=1.5u
X30 tank_p wp0 cap_cmim l=9.45u w=9.45u
X31 wp0 vtune wp0 wp0 sg13_lv_pmos l=0.5u w=9u ng=6
X32 wp0 vg0 vss rppd l=28u w=0.5u
X33 tank_n wn0 cap_cmim l=9.45u w=9.45u
X34 wn0 vtune wn0 wn0 sg13_lv_pmos l=0.5u w=9u ng=6
X35 vg0 wn0 vss rppd l=28u w=0.5u
X36 vdd vg0 vss rppd l=80u w=0.5u
X37 vg0 vss cap_cmim l=28.85u w=28.85u
X38 vss vg0 vss rppd l=100u w=0.5u
X40 tank_p bp0 cap_cmim l=3.1u w=3.1u
X41 tank_n bn0 cap_cmim l=3.1u w=3.1u
X42 bn0 b0 bp0 vss sg13_lv_nmos l=0.13u w=8u ng=4
X43 bp0 bias0 vss rppd l=77u w=0.5u
X44 bias0 bn0 vss rppd l=77u w=0.5u
X45 ct b0 bias0 ct sg13_lv_pmos l=0.13u w=0.6u
X46 bias0 b0 vss vss sg13_lv_nmos l=0.13u w=0.6u
X50 pdiode ib_vco vss vss sg13_lv_nmos l=1u w=10u ng=5
X51 pdiode pdiode vdd vdd sg13_lv_pmos l=0.3u w=21u ng=7
X52 pgate pdiode vss rppd l=1923u w=0.5u
X53 pgate vdd cap_cmim l=57.7u w=57.7u
X54 vdd pgate tail vdd sg13_lv_pmos l=0.3u w=588u ng=196
X55 ct en_b tail vdd sg13_lv_pmos l=0.13u w=200u ng=50
X56 en_b vco_en vdd vdd sg13_lv_pmos l=0.13u w=1u
X57 vss vco_en en_b vss sg13_lv_nmos l=0.13u w=0.6u
X60 vdd vdd vss vss sg13_lv_nmos l=1u w=1u
C0 m0 vss 6.4f
C1 xpair0_dp xpair1_dn 0.21f
C2 b0 m2 0.48f
C3_b xpair1_dp vss 1.2f
C4 wp0 xpair2_dp 0.05f
.ends vco_core

.subckt coil vdd vss p n ct
lp p pm 0.9n
rp pm ct 3
ln n nm 0.9n
rn nm ct 3
.ends coil

.subckt div2_cml vdd vss inp inn ib_cml ip in qp qn
Xccp inp ckp cap_cmim w=4.8u l=4.8u
Xccn inn ckn cap_cmim w=4.8u l=4.8u
XMa ip ckp ib_cml vss sg13_lv_nmos w=6u l=0.13u
XMb in ckn ib_cml vss sg13_lv_nmos w=6u l=0.13u
.ends div2_cml
