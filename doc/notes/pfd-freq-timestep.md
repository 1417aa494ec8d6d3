# PFD: frequency bench stopped by a tiny timestep

## What was seen

The first runs of the frequency bench at tt (then its own deck) (ref at 222 or 233 MHz against fb at 200 MHz) stopped with "Timestep too small" and a step of 5e-24 s at 33, 41 or 46 ns, each time exactly on a source edge. The `meas` results that followed covered only the part before the stop, and the bench still printed duty figures.

## Cause

With a maximum step of 4 ps the simulator could not get past some source breakpoints once the two inputs had slipped against each other, whichever source type (PULSE or repeating PWL) and whatever few-ps offset was used. We did not find the exact cause. The circuit itself is not suspected, because the same deck runs through with a smaller step.

## Fix

The frequency copies now run in `benches/pfd.sp` with the phase copies, under a 1 ps maximum step, and the deck counts a run that ends before its stop time as a failure, so a partial run can no longer print figures as if it had finished. The copies and their fb edges keep small offsets.
