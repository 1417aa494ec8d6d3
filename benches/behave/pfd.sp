.subckt pfd vdd vss ref fb up upb dn dnb
* Behavioural PFD for loop bring-up: two reset flip-flops, 300 ps reset delay.
aref [ref fb] [dref dfb] pfd_adc
aone one pfd_one
aup one dref null rst qup nqup pfd_dff
adn one dfb null rst qdn nqdn pfd_dff
aand [qup qdn] rsti pfd_and
adel rsti rst pfd_buf
aout [qup nqup qdn nqdn] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup(load=1e-15)
.model pfd_dff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0)
.model pfd_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_buf d_buffer(rise_delay=300e-12 fall_delay=20e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30e-12 t_fall=30e-12)
.ends pfd
