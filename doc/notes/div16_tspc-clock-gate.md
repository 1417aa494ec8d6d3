# div16_tspc: NOR clock gate too weak at slow_hot

## What was seen

With the clock gate built as a NOR of the inverted clock and the reset (two stacked 3 µm pMOS, 1.2 µm nMOS), `c1` at slow_hot rose in about 110 ps and peaked at 1.03 V with a 4.0 GHz input. The divider lost count at 4.0 GHz (debug run of the `benches/div16_tspc.sp` stimulus at slow_hot, `tck` = 250 ps).

## Cause

The rising edge of `c1` is the evaluate edge of stage 1 and it went through two stacked pMOS, both of which switch or sit at the input width. The input inverter could not drive a wider NOR without raising the `ck` load above 5 fF.

## Fix

The gate is now the third gate of the chain. The pMOS driven by `hold` is a 10 µm static header, which costs no clock load because its gate never toggles in operation, and the clocked pMOS is 6 µm. With a 3.2 GHz input `c1` now rises in 78 ps (10 to 90%) at slow_hot and 54 ps at tt and reaches both rails, and the load on `ck` stayed at 2.8 to 3.1 fF.
