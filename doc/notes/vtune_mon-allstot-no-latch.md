# vtune_mon: cross-coupled load did not latch

The static deck named here is now folded into `benches/vtune_mon.sp`.

The first cell used a cross-coupled load on the input pair (diode loads plus a cross pair 1.15 times wider) to set the hysteresis. With slow ramps (`benches/vtune_mon_static.sp`, tt) the high comparator gave only 2.3 mV of hysteresis, and a scratch DC sweep up and down through 0.9 V (since removed) showed none at all. Its latch nodes crossed smoothly.

The cause was the output conductance of the short input devices (L = 0.3 µm). At the balance point the nMOS input device had gds = 4.4 µS against 30.6 µS for the diode and 35 µS for the cross device, so the loop gain of the cross pair was (35/35.7)² ≈ 0.96 and the pair never regenerated. Longer inputs (L = 0.5 µm) and a wider cross pair (1.2) made it latch, but the hysteresis then depended on how far the loop gain exceeded one. The decision was also slow, so the 2 µs ramp of `benches/vtune_mon.sp` read 23.9 and 23.0 mV against 10.8 and 5.2 mV in the slow ramp.

We replaced the load with a current mirror whose ratio is switched by the comparator's own buffered output. The hysteresis now comes from a ratio of unit devices, and the regeneration goes through the full gain of both stages.
