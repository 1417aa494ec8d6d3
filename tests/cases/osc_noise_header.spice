* header stand-in for the netlist tests, never simulated
.param vdd=1.2
