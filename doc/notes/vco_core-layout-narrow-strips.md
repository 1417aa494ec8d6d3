# vco_core layout: no vias on strips narrower than 0.6 um

The kit's MOS generator in Magic puts no via on a source or drain strip narrower than 0.58 um, so the
eleven static devices of the core under that width (the enable inverter and the two clamps of every pair at
0.15 to 0.3 um, the bank's bias inverters and the enable inverter's nMOS at 0.5 um) could not be reached on
metal2 the way the layout script joins every other device.

We widened all eleven to 0.6 um in `cells/vco_core.sp`. They carry no signal current: the inverters switch
once at start-up and the clamps hold a disabled pair's inner drains. A clamp's drain on an enabled pair's
inner node grows from about 0.3 to 0.6 fF.
