# cp: offset of the class-AB dump buffer

## What was seen

The first class-AB buffer held `dump` 12 to 17 mV above `out` with the pump idle (`dump_idle_mv` in the pump's testbench, tt), at every level of the window. The charge that the sources' drains (about 0.3 pF together) share with `out` when they switch is that offset times their capacitance, about 4 fC a cycle, or 15 ps of static phase error.

## Cause

The floating pair takes the difference of the two fixed currents into the output gates. Those come from different mirrors (`XMb_sx` from `pbias`, `XMb_sy` from `ib_cp`), whose drains sit far from their diodes' voltages, so the two currents differed by about 3 µA and the input pairs had to unbalance to make it up.

## Fix

`XMb_sx` went from 6 to 7 µm (17.5 µA nominal), found by a sweep of 5, 6 and 7 µm at tt. The idle offset is now -4 to +2.5 mV over the window at tt, slow_hot and fast_cold.
