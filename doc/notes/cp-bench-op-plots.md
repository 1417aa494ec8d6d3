# cp: testbench lost its DC results

## What was seen

The first tt run of `benches/cp.sp` printed empty `i_up_ua` and `mismatch_pct` values and a leakage of -240 µA.

## Cause

Every `op` in the control loop makes a new plot. Vectors made with `let` in one plot are gone in the next, so the currents could not be combined, and `alter` with a vector taken from the transient plot set the sources to nothing useful.

## Fix

Results that must survive an analysis are kept in shell variables (`set name = "$&vector"`), and the supply value is read once into `$vsup`. Each `.meas` result is also set to an impossible value before it runs, so a failed measurement shows up instead of an old number.
