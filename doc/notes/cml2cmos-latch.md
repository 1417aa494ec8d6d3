# cml2cmos: cross-coupled pair latched

## What was seen

The first cell had a half-strength cross-coupled inverter pair on the second stage outputs. In `benches/cml2cmos.sp` at tt the outputs stopped toggling after a few cycles and the instance drew 0.31 mW. Node `cp` drifted to one rail while `dp` swung only 0.31 V pp around the wrong level.

## Cause

The first inverter gives a gain of about 1.9 at 3.2 GHz, so the second stage sees only about 0.7 V pp. At DC the pair has a loop gain well above one (the inverter intrinsic gain is near 15), so it is bistable. Its hysteresis was wider than the swing it had to flip, and it settled into one state.

We later moved a third-strength pair to the predriver outputs. With the input at 0.4 V pp differential it held `ep` and `en` apart at slow_hot as well (averages near 0.97 V and 0.17 V), and a quarter-strength pair still left `out` and `outb` at different duty cycles there.

## Fix

The final cell has no cross-coupled pair. The p and n chains are exact mirrors driven by a differential preamplifier, so `out` and `outb` stay half a period apart without one. Trip-point matching between stages keeps the duty cycle (see "cml2cmos").
