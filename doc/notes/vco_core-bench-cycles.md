# vco_core: frequency missing below 6 GHz in the band table

The first band tables at tt and slow_hot printed 0 GHz for several points of codes 10 to 15. The deck counted 20 cycles after `tfrom`, and with `tstop` at 6 ns and `tfrom` at 2.6 ns the window held 20 cycles only above about 5.9 GHz. A failed `.meas` left the frequency at its preset 0, so no stale value was printed.

The deck now counts 15 cycles, which fit down to about 4.4 GHz with the same window, and takes a `first_code` parameter. Codes 10 to 15 were run again at tt and slow_hot from `first_code` = 10. Codes 0 to 9 of the tt and slow_hot tables are from 20 cycles, the rest of them and the whole fast_cold table from 15.
