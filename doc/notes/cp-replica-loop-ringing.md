# cp: replica loop oscillated after the mirrors were lengthened

## What was seen

With the replica op-amp mirrors at L = 2 µm (pMOS) and 4 µm (nMOS), a 20 mV step on `out` left `vr` in a steady oscillation of about ±18 mV with a period near 110 ns (the step section of `benches/cp.sp`, tt, then a deck of its own). The DC bench still looked fine, because `op` cannot see it.

## Cause

Each long mirror carried about 3 pF of gate capacitance on a node driven by 2 to 4 µA, which put the mirror poles near 3 MHz. The Miller capacitor was 1 pF at the time, so the loop crossed over near 16 MHz, well above those poles.

## Fix

We returned the mirrors to L = 1 µm (pole near 40 MHz) and raised the Miller capacitor to 3 pF with a 5 kΩ rppd in series (`Xrmil`), which is close to 1/gm of the replica source and moves the right-half-plane zero away. The offset that the long mirrors had fixed is now handled by the cascode `XMa_cn`. The step now settles without ringing at tt, slow_hot and fast_cold (`vr_ring_mv` in `benches/cp.sp`).
