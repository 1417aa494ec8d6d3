# vtune_mon: ib_mon pin near the bottom of its range

With the bias diode at 4 µm/1 µm, the `ib_mon` pin sat at 0.41 V at tt (operating point at vtune = 0.6 V). That is close to the 0.4 V floor agreed for the `ib_*` pins, and the other corners were not run with that diode, so any corner with a lower nMOS threshold could have left the range.

We lengthened the diode and every nMOS mirror that copies it to L = 2 µm, keeping W/L. `benches/vtune_mon.sp` now prints `ib_mon_v` = 0.461 V at tt, 0.507 V at slow_hot and 0.420 V at fast_cold.
