# gulf-array datasheet

gulf-array is an integer-N charge-pump PLL for the clock of a stacked-memory PHY on IHP SG13G2 at 1.2 V. It
multiplies a 200 MHz reference by 32 to 6.4 GHz in an LC oscillator and gives 3.2 GHz I and Q lane clocks
through a CML divide-by-2 and two CML-to-CMOS buffers. The oscillator's core is an array of 16 switchable
near-minimum nMOS pairs, of which a stored mask enables `K_MIN` to `K_MAX`.

This datasheet covers the first transistor loop. Figures are schematic simulations with junction
areas and estimated wire loads; nothing is extracted yet. Every figure names the run that made it.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.2 V within 5% |
| Temperature | -40 to 105 °C |
| Reference | 200 MHz, CMOS levels, through 100 Ω with 40 ps edges in the benches |
| Output | 3.2 GHz I and Q, each with its complement, 150 fF load on each output |
| Mask | `K_MIN` = 14 to `K_MAX` = 16 pairs enabled |

## Closed loop

The whole transistor deck, from band, mask, vtune and divider states preset by the bench's own tuning runs
at each corner, with 15 pairs enabled. The feedback divider leaves reset at 4 ns and the first reference edge
is placed on its first edge; the divider's asynchronous reset makes that edge early, which is the loop's
starting phase error at the second comparison. Runs: `python3 benches/loop.py --corner CORNER --run
build/run/r40_CORNER` (schematic, 40 reference cycles after the first comparison).

| Figure | tt | slow_hot | fast_cold | Limit | Row |
|---|---|---|---|---|---|
| Worst phase error over the last ten reference cycles | 4.3 ps | 6.8 ps | 6.2 ps | at most 30 ps | lock_typical, lock |
| Oscillator cycles per reference cycle, last ten cycles | 31.9995 | 32.0005 | 31.9981 | 31.99 to 32.01 | lock_count |
| Correction of the starting error in ten cycles | 35.8 ps | 73.6 ps | 37.5 ps | at least 1 ps | lock_correction |
| Supply power, lane loads included, last ten cycles | 13.2 mW | 10.3 mW | 15.8 mW | at most 36 mW at tt | power |
| Starting phase error, second comparison (feedback early is negative) | -58.9 ps | -87.8 ps | -69.7 ps |  | |
| Mean phase error over the last ten cycles | -4.0 ps | -6.7 ps | -4.9 ps |  | |
| Preset band code | 5 | 3 | 7 |  | |
| Preset vtune for 6.4 GHz | 0.642 V | 0.516 V | 0.600 V |  | |
| Kvco at the preset vtune | 225 MHz/V | 299 MHz/V | 242 MHz/V |  | |
| vtune at the end | 0.644 V | 0.488 V | 0.606 V |  | |
| Time points, CPU of the loop run | 69,598, 1288 s | 71,496, 1349 s | 69,516, 1352 s |  | |

## Blocks

Figures from each block's own design bench (schematic, plain ngspice decks in `benches/`), at the three sign-off
corners.

| Block | Figure | tt | slow_hot | fast_cold | Deck |
|---|---|---|---|---|---|
| bias | output current | 20.07 µA | 17.58 µA | 22.22 µA | `bias.sp` |
| bias | vmid | 0.605 V | 0.594 V | 0.595 V | `bias.sp` |
| bias | settling after `en` | 287 ns | 416 ns | 210 ns | `bias.sp` |
| pfd | reset pulse | 283 ps | 390 ps | 210 ps | `pfd.sp` |
| pfd | up/dn skew at ±50 ps | 0.46 ps | 0.49 ps | 0.36 ps | `pfd.sp` |
| cp | worst UP/DN mismatch over out 0.3 to 0.9 V | 0.27% | 0.64% | 0.22% | `cp.sp` |
| cp | leakage into out | 0.018 nA | 0.40 nA | 0.040 nA | `cp.sp` |
| vco_core | Kvco, code 7, 10 pairs, at 0.6 V | 202 MHz/V | 175 MHz/V | 228 MHz/V | `vco_core.sp` |
| vco_core | code 0 at 0.9 V / code 15 at 0.3 V, 10 pairs | 6.994 / 5.880 GHz | 6.826 / 5.685 GHz | 7.153 / 6.067 GHz | `vco_core.sp` |
| vco_core | largest device peak, 14 and 16 pairs | | | 1.39 V | `vco_core_peaks.sp` |
| vco_core | start-up loop gain, 14 pairs | | 1.85 | | `vco_core_start.sp` |
| div2_cml | divides 5.5 and 7.5 GHz | yes | yes | yes | `div2_cml.sp` |
| div2_cml | free-running output with no input | 3.557 GHz | 3.253 GHz | 3.767 GHz | `div2_cml.sp` |
| cml2cmos | duty cycle | 49.1% | 52.1% | 50.4% | `cml2cmos.sp` |
| cml2cmos | I/Q skew | 0.94 ps | 0.58 ps | 0.69 ps | `cml2cmos.sp` |
| div16_tspc | works at 4.0 GHz input | yes | yes | yes | `div16_tspc.sp` |
| vtune_mon | trip points, low / high, rising | 0.309 / 0.908 V | 0.308 / 0.911 V | 0.310 / 0.906 V | `vtune_mon.sp` |
| div2_clk | output, duty | 100 MHz, 49.8% | 100 MHz, 49.7% | 100 MHz, 49.8% | `div2_clk.sp` |

## Power by block at tt

From each block's own bench at tt (schematic), against the plan's budget.

| Block | Power | Budget | Deck |
|---|---|---|---|
| vco_core | 3.1 mW | 3.6 mW | `vco_core.sp` |
| div2_cml | 2.28 mW | 3.6 mW | `div2_cml.sp` |
| cml2cmos, two with lane loads | 5.94 mW | 6.0 mW | `cml2cmos.sp` |
| div16_tspc with its reset dummy | 0.74 mW | 1.2 mW | `div16_tspc.sp`, `div16_tspc_dummy.sp` |
| pfd | 0.07 mW | 0.4 mW | `pfd.sp` |
| cp | 0.57 mW | 0.9 mW | `cp.sp` |
| bias, outputs excluded | 0.06 mW | 0.3 mW | `bias.sp` |
| div2_clk, two | 0.02 mW | 0.3 mW | `div2_clk.sp` |
| vtune_mon | 0.06 mW | 0.1 mW | `vtune_mon.sp` |

## Limitations

- The kit's mismatch models vary threshold and mobility, not the trap count behind the flicker variance of
  near-minimum devices, so a simulated selection gain of the mask search is a lower bound.
- ngspice has no periodic noise analysis and its devices are silent in transient. Phase noise and random
  jitter will be estimates from simulated sensitivities and device noise; no figure here is random jitter.
- The reference assumed by the noise budget is a 200 MHz source of -150 dBc/Hz at 100 kHz with a -160 dBc/Hz
  floor.
- What is not met or not built yet is listed in `signoff/pending`.
