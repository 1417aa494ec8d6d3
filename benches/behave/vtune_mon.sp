.subckt vtune_mon vdd vss vtune ib_mon vref_lo vref_hi vt_lo vt_hi
* Behavioural window comparator for loop bring-up.
blo vt_lo vss v = 0.6 + 0.6*tanh((v(vref_lo)-v(vtune))*200)
bhi vt_hi vss v = 0.6 + 0.6*tanh((v(vtune)-v(vref_hi))*200)
rib ib_mon vss 30k
.ends vtune_mon
