.include header.spice
* SWITCH CHECK
XMn d g s 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XMp dp gp sp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Vdd vdd 0 {vdd}
Vd d 0 0.9
Vs s 0 0.8
Vg g 0 {vdd}
Vsp sp 0 1.0
Vdp dp 0 0.9
Vgp gp 0 0

.control
op
let in_ua = -i(Vd)*1e6
let ip_ua = i(Vdp)*1e6
echo "n_0.1V_ua = $&in_ua p_0.1V_ua = $&ip_ua"
alter Vs dc = 0.33
op
let in_ua = -i(Vd)*1e6
echo "n_0.57V_ua = $&in_ua"
.endc
.end
