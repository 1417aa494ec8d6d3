* Small core for the device-group tests of the phase-noise estimate, with the switches' gates on a
* rail that every pair's driver shares; never simulated.
.subckt bias vdd vss en ib_vco ib_cml
XMO ib_vco pg vdd vdd sg13_lv_pmos w=1u l=1u
XMO2 ib_cml pg vdd vdd sg13_lv_pmos w=1u l=1u
Xr pg vss vss rppd w=1u l={(10u - 2u) * 1}
.ends bias

.subckt vco_core_pair tank_p tank_n en vss vsw
XMsp tank_p g dp vss sg13_lv_nmos w=4u l=0.13u  ; switch
XMsn tank_n g dn vss sg13_lv_nmos w=4u l=0.13u
XMp dp tank_n vss vss sg13_lv_nmos w=1.5u l=0.13u
XMn dn tank_p vss vss sg13_lv_nmos w=1.5u l=0.13u
XMin en_b en vss vss sg13_lv_nmos w=0.6u l=0.13u
XMgp g en_b vsw vsw sg13_lv_pmos w=4u l=0.13u
XMgn g en_b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends vco_core_pair

.subckt vco_core_varactor tank gate_bias vtune vss
Xcc tank gate cap_cmim w=7.3u l=7.3u
XMv vtune gate vtune vss sg13_lv_nmos w=8u l=0.5u
Xrg gate gate_bias vss rppd w=0.5u l=28u
.ends vco_core_varactor

.subckt vco_core vdd vss tank_p tank_n ct vtune b0 m0 m1 vco_en ib_vco
Xpair0 tank_p tank_n m0 vss vsw vco_core_pair
Xpair1 tank_p tank_n m1 vss vsw vco_core_pair
XMrl rstack rbias vdd vdd sg13_lv_pmos w=3u l=0.3u
XMrs rstack rstack vss vss sg13_lv_nmos w=1u l=0.13u
Xrr rstack vsw vss rppd w=0.5u l=100u
Xcr vsw vss cap_cmim w=28.85u l=28.85u
XMfp tank_p tank_n fixs vss sg13_lv_nmos w=16u l=0.2u
XMfn tank_n tank_p fixs vss sg13_lv_nmos w=16u l=0.2u
XMfen fixs vco_en vss vss sg13_lv_nmos w=24u l=0.13u
Xvp tank_p vg vtune vss vco_core_varactor
Xvn tank_n vg vtune vss vco_core_varactor
Xrbias vdd vg vss rppd w=0.5u l=80u
Xcb0p tank_p bp0 cap_cmim w=3.47u l=3.47u
Xcb0n tank_n bn0 cap_cmim w=3.47u l=3.47u
XMb0 bp0 b0 bn0 vss sg13_lv_nmos w=8u
+ l=0.13u
XMmir pd ib_vco vss vss sg13_lv_nmos w=10u l=1u
XMpd pd pd vdd vdd sg13_lv_pmos w=21u l=0.3u
XMtail ct pd vdd vdd sg13_lv_pmos w=525u l=0.3u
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
