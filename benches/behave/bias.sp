.subckt bias vdd vss en ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi
* Behavioural bias for loop bring-up.
icp vdd ib_cp 20u
ivco vdd ib_vco 20u
icml vdd ib_cml 20u
ibuf vdd ib_buf 20u
imon vdd ib_mon 20u
vm vm0 vss 0.6
rm vm0 vmid 5k
vl vl0 vss 0.3
rl vl0 vref_lo 5k
vh vh0 vss 0.9
rh vh0 vref_hi 5k
.ends bias
