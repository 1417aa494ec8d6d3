# vco_core: start-up loop gain short of 2.5 at slow_hot

The first start-up run (`benches/vco_core_start.sp`, slow_hot, 8 pairs, 3 mA tail, 4 um drain switches) gave a small-signal loop gain of 1.40. The loop gain is taken from two AC runs in the same deck: the differential admittance of the oscillator at its operating point, and that of a passive copy with every pair off and `ct` held at the same voltage. Their difference is the pairs' negative conductance, and the ratio to the passive conductance at the oscillator's resonance is the loop gain.

A scan at slow_hot over the pair count and the tail current (scratch decks, same method) showed that no mask reaches 2.5:

| Pairs | 2.55 mA | 3.0 mA |
|---|---|---|
| 12 | 1.76 | 1.88 |
| 14 | 1.88 | 2.02 |
| 16 | 1.97 | 2.14 |

An earlier scan with a narrower tail gave 2.20 at 16 pairs and 3.6 mA, and 2.31 at 4.2 mA.

The cause is the unit device. At W = 1.5 um and L = 0.13 um, 90 to 190 uA per device puts it at a gm/Id of 4 to 6, so gm is only 0.5 to 0.65 mS at slow_hot, while the tank's differential parallel resistance is 610 to 640 ohm (coil Q of 10 plus the bank and varactor). Loop gain is K gm Rp / 2, and with the total current fixed it grows only with the square root of the pair count. More current does not help much, because the common mode at `ct` rises to 0.85 to 0.89 V and the tail pMOS runs out of headroom at 1.14 V.

What we changed:

- The tail pMOS was widened so it stays in saturation with `ct` near 0.8 V at slow_hot.
- Wider drain switches (8 um) were tried and dropped. They raised the loop gain by less than 3% and added tank loss and capacitance.

This is not fixed in the cell. With the tail at 2.5 mA (set by the fast_cold peaks, see `vco_core-tank-peaks.md`) the start-up bench gives 1.85 with 14 pairs. The oscillator still starts (4.1 ns to 90% amplitude from a 1 mV kick), but the 2.5 margin needs a change of plan, for example larger pair devices, a higher-Q or larger coil, or a higher supply for the core.
