.subckt div16_tspc vdd vss ck rst_n out
* Behavioural /16 for loop bring-up: four toggle flip-flops in a ripple chain.
ain [ck rst_n] [dck drn] d16_adc
arst drn drst d16_inv
aone one d16_one
a1 one dck null drst q1 nq1 d16_tff
a2 one nq1 null drst q2 nq2 d16_tff
a3 one nq2 null drst q3 nq3 d16_tff
a4 one nq3 null drst q4 nq4 d16_tff
aout [q4] [out] d16_dac
.model d16_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
.model d16_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model d16_one d_pullup(load=1e-15)
.model d16_tff d_tff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0)
.model d16_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30e-12 t_fall=30e-12)
.ends div16_tspc
