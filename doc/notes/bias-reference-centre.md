# Bias: reference voltages low at slow_hot

The first cell had MN1 at W = 8 µm and the feedback tap at `vref_lo`. `benches/bias.sp` gave `vref_lo` = 0.294 V at tt and 0.283 V at slow_hot, so `vref_hi` was 0.848 V at slow_hot, near the edge of its ±30 mV.

At 1.25 µA per µm, Vgs of MN1 falls with heat faster than the ss threshold rises. The loop also lowers its own current at slow_hot, because R1 is 10% high there, and that lowers Vgs further.

We narrowed MN1 to W = 6 µm, which raises its current density. That brings slow_hot and fast_cold within 7 mV of tt at Vgs, but Vgs is then about 311 mV. So the amplifier now regulates a `feedback` tap 3.7% above `vref_lo`, and R1 was lengthened to keep the outputs at 20 µA. A narrower MN1 (W = 5 µm) was also tried. It centred less well and took 1.06 µs to settle at slow_hot, so we did not keep it.
