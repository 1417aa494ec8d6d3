.subckt cp vdd vss up upb dn dnb ib_cp hold vmid out
* Behavioural pump for loop bring-up: 300 uA each way, switched by up and dn.
bpump vss out i = 300u*(0.5+0.5*tanh((v(up)-0.6)*20)) - 300u*(0.5+0.5*tanh((v(dn)-0.6)*20))
rib ib_cp vss 30k
.ends cp
