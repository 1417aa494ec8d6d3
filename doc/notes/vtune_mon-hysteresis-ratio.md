# vtune_mon: hysteresis 2.5 times too large, then drifting over corners

The static deck named here is now folded into `benches/vtune_mon.sp`.

The first mirror-switched version stepped the mirror ratio from 0.86 to 1.16, which gives ±5 mV for a weak-inversion input pair. `benches/vtune_mon_static.sp` at tt read 23.5 mV for both comparators. The input pairs run at about 10 µA a side in moderate inversion (gm/Id near 11 V⁻¹ for the pMOS pair), so a given ratio step moves the trip point about 2.5 times further than the weak-inversion estimate.

A smaller step made with a narrow, longer extra device (0.18 µm/1 µm next to a 1.9 µm/0.5 µm mirror) brought tt to 10.8 and 10.1 mV. But the narrow device tracked the mirror badly, and the static hysteresis spread from 9.2 to 13.7 mV over the three corners with the trip centre of the high comparator 7.7 mV off at slow_hot.

We now build the diode, the mirror and the switched step from one unit finger (0.2 µm/0.5 µm), so the ratio is exact at every corner: 25/24/2 units on the low side and 22/21/2 on the high side. The second-stage input device keeps the current density of the diode. The static hysteresis and offsets after this change are in `vtune_mon.md`.
