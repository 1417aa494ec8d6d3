# cp: dump buffer rang after a step on out

## What was seen

A 20 mV step on `out` with both currents parked made `dump` ring at about 90 MHz, still 10 mV peak to peak 20 ns after the step (the step section of `benches/cp.sp`, tt, then a deck of its own). The ripple would have reached `out` as charge sharing each time a switch moved.

## Cause

The buffer is a single-stage OTA whose output current comes from 8:1 mirrors. With L = 1 µm output devices the mirror gate nodes held over 1 pF, which put a pole near 20 MHz, while the load of 0.5 pF put the unity gain of the buffer far above it.

## Fix

The buffer mirrors went to L = 0.5 µm at a 4:1 ratio and the MIM on `dump` to 2 pF, so the load pole is dominant. `dump` now settles in about 5 ns with a small overshoot at all three corners. The cost is a lower peak output current, see `cp-dump-drive.md`.
