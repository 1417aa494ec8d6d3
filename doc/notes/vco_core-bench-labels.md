# vco_core: frequency did not move with vtune in the first bench run

The first run of `benches/vco_core.sp` at tt gave the same frequency at vtune 0.3, 0.6 and 0.9 V for every band code. The control block chose the vtune value by comparing string labels such as `0p3`, and ngspice reads those as numbers with an SI suffix (0 pico), so every comparison matched and the last `alter` (0.9 V) always won.

The loop now runs over the numeric vtune values and picks the printed name from numeric comparisons. A related trap: vectors made by `let` live in the plot of the run that made them, so values carried across `tran` runs are kept in `set` variables.
