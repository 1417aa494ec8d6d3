# vco_core: start-up loop gain short of 2.5 at slow_hot

## First core

The first start-up run (slow_hot, 8 pairs, 3 mA tail, 4 um drain switches) gave a small-signal loop gain of 1.40. The loop gain is taken from two AC runs: the differential admittance of the core at its operating point, and that of the same tank with every pair and the tail off and `ct` held at the same voltage. Their difference is the pairs' net negative conductance, and its ratio to the passive conductance at the core's resonance is the loop gain.

A scan at slow_hot over the pair count and the tail current showed that no mask reaches 2.5:

| Pairs | 2.55 mA | 3.0 mA |
|---|---|---|
| 12 | 1.76 | 1.88 |
| 14 | 1.88 | 2.02 |
| 16 | 1.97 | 2.14 |

At W = 1.5 um and L = 0.13 um, 90 to 190 uA per device puts the unit at a gm/Id of 4 to 6, so its gm is only 0.5 to 0.65 mS at slow_hot against a differential tank resistance of 610 to 640 ohm. With the total current fixed, the array's gm grows only as the square root of the pair count, and more current raises the fast_cold peaks. The first core shipped with 14 pairs and a loop gain of 1.85.

## Complementary pMOS pair rejected

A complementary pMOS cross pair in series with the array was checked first, from DC sweeps of single devices (schematic, tt and slow_hot). The unit nMOS needs a Vgs of 0.85 V at tt and 0.95 V at slow_hot for its 190 uA share of a 3 mA tail with 8 pairs, and a pMOS pair of reasonable size needs 0.5 to 0.6 V of Vsg at 1.5 mA a side. The stack then asks for about 1.5 V plus the tail's drop at 1.14 V. Even at 1 mA the array alone needs 0.7 V, which leaves the pMOS in weak inversion. The near-minimum array cannot share its current with a pMOS pair at this supply.

## Fixed nMOS pair

The core now has a fixed nMOS cross pair (40/0.15 um a side) beside the array, on the same centre-tap current. It takes most of the tail current and lowers the common mode, so it raises the gm per unit current and lowers the tank's peak at the same time. Its source switch on `vco_en` sits on the pair's common node, which is a virtual ground for the differential signal, so it costs no gm. The passive admittance run turns it off with `vco_en`.

Loop gain at slow_hot with 8 pairs and the bias cell's 17.5 uA (`benches/vco_core.sp`, schematic):

| Fixed pair | Tail (nominal) | Loop gain |
|---|---|---|
| none (8 pairs only, estimate from the scan) | 2.5 mA | 1.1 to 1.3 |
| 16/0.2 um | 3.0 mA | 2.20 |
| 28/0.18 um | 2.8 mA | 2.41 |
| 40/0.15 um | 2.8 mA | 2.70 |

The 40/0.15 um pair is the one kept. The final figure with the finished tank is in the block's main note.
