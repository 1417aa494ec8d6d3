# cp: UP/DN mismatch at out 0.9 V, slow_hot

## What was seen

The first pump met the mismatch row at tt and fast_cold but gave 2.4% at out = 0.9 V at slow_hot (`benches/cp.sp`, slow_hot). The UP current was the larger one.

## Cause

Two effects added up. At 1.14 V and out = 0.9 V the UP source (then 15 fingers of 12 µm) sat at the edge of saturation behind a 90 mV switch drop, so its current moved by about 0.5% per mV of drain voltage. The replica op-amp also held `vr` 16 mV above `out`. That offset was systematic. The op-amp output (`pgr`, near 0.65 V) is far from the diode voltage of its nMOS pull-down mirror (about 0.2 V), and DIBL in the pull-down made it stronger than its diode.

## Fix

- The UP source went to 15 fingers of 16 µm and its switches to 18 µm, so the source keeps about 0.18 V at slow_hot.
- The op-amp pull-down got a wide cascode (`XMa_cn`) with its gate on `pbias`, which holds the pull-down drain near 0.4 V. The offset fell to 2 to 6 mV at out = 0.6 V (`vr_offset_mv` in `benches/cp.sp`, all three corners).

A first try with very long mirrors (L = 2 and 4 µm) also cut the offset, but it made the replica loop oscillate (see `cp-replica-loop-ringing.md`).

With both changes the worst mismatch is 0.64% at slow_hot (out = 0.3 V) and 0.32% at out = 0.9 V.
