.subckt cml2cmos vdd vss inp inn ib_buf out outb
* Behavioural CML-to-CMOS buffer for loop bring-up.
bo out vss v = 0.6 + 0.6*tanh((v(inp)-v(inn))*30)
bob outb vss v = 0.6 - 0.6*tanh((v(inp)-v(inn))*30)
rib ib_buf vss 60k
.ends cml2cmos
