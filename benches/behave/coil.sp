.subckt coil vdd vss p n ct
* Behavioural coil for loop bring-up: the behavioural oscillator needs no tank.
rp p ct 10k
rn n ct 10k
.ends coil
