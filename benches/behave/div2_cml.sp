.subckt div2_cml vdd vss inp inn ib_cml ip in qp qn
* Behavioural CML /2 for loop bring-up: I toggles on the input's rising crossing, Q on its falling one.
bdiff d vss v = 0.6 + (v(inp)-v(inn))
aclk [d] [dck] div_adc
aone one div_one
ai one dck null null qi nqi div_tff
ackb dck dckb div_inv
aq one dckb null null qq nqq div_tff
aout [qi nqi qq nqq] [ip in qp qn] div_dac
rib ib_cml vss 30k
.model div_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
.model div_one d_pullup(load=1e-15)
.model div_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model div_tff d_tff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 ic=0)
.model div_dac dac_bridge(out_low=0.7 out_high=1.1 out_undef=0.9 t_rise=20e-12 t_fall=20e-12)
.ends div2_cml
