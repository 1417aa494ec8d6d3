# First lock on transistors

## The oscillator swap

With only `vco_core` and `coil` on transistors (10 pairs, before the mask range was set), the loop locked at tt
but rang: the error went from 38 ps to -28 ps and came back to -10 ps over 30 cycles
(`build/run/swap_vco_core`, schematic with behavioural blocks). The transistor core's Kvco at the lock point is
268 MHz/V, not the 190 MHz/V of the behavioural one, so the bandwidth was about 40% higher than planned. The
bench now presets vtune from the core's own tuning runs at each corner, and the 190 MHz/V design target stays open
under `vco_kvco_window` in `signoff/pending`.

## The whole deck

Runs: `benches/loop.py --corner tt --cycles 40` and the same at fast_cold (run folders `build/run/loop_full3`
and `build/run/loop_fast_cold`), every block on transistors, 15 pairs, schematic.

| Figure | tt | fast_cold |
|---|---|---|
| Preset band, vtune, Kvco there | 5, 0.647 V, 222 MHz/V | 7, 0.600 V, 242 MHz/V |
| Worst error, last ten cycles | 6.1 ps | 8.9 ps |
| Cycles per reference cycle, last ten | 31.9992 | 31.9976 |
| Power | 12.95 mW | 15.49 mW |
| Time points, CPU of the loop run | 69,579, 1601 s | 69,502, 1444 s |

Both runs locked, but the error jumped from +38 ps at the first comparison to -40 ps (tt) and -52 ps
(fast_cold) at the second, so the dividers' first period came 78 to 90 ps short. The correction figure, taken
from the first comparison, counted that jump as correction.

We first took the starting error at the second comparison instead (runs `build/run/loop/tt`,
`build/run/final_slow_hot` and `build/run/final_fast_cold`, 30 cycles, with the mended feedback divider). All
three corners locked, within 13.5 ps (tt), 8.5 ps (slow_hot) and 19.1 ps (fast_cold), but the correction over
ten cycles came out -3.5 ps at tt and -1.8 ps at fast_cold. The first comparison's 38 ps UP pulse had already
sped the oscillator up, so the error kept growing for four cycles before the loop turned it. The short first
period was the cause to remove, not a comparison to skip.

We then suspected the lane buffers, which are AC-coupled with a self-biased first inverter that settles over
about 15 ns at slow_hot, and released the divider at 20 ns instead (runs `build/run/r20_CORNER`). The jump grew
to 166 ps at tt, so the buffers were not the cause. The divider's reset is asynchronous to the lane clock, and
its first edge after the release comes early by a part of a clock cycle that depends on where in the cycle the
release falls.

The bench now releases the divider at 4 ns, places the first reference edge on the divider's first edge, so
that the first comparison moves no net charge, and takes the starting error at the second comparison. The loop
thus starts from the divider's own early edge, with no kick from the bench, and runs 40 cycles. With that, the
error fell smoothly from -58.9 ps to within 4.3 ps at tt and from -69.7 ps to within 6.2 ps at fast_cold
(`build/run/r40_tt`, `build/run/r40_fast_cold`); the datasheet has all three corners.

The first attempts failed in the bench, not the loop:

- A pre-run that preset the divider state with its reset already released took its first edge from the
  lane buffers' start-up at 2 ns, before the tank had its amplitude. The divider reset is now released at 4 ns.
- At slow_hot the first feedback edge came 7.7 ns after a release at 4 ns, and a 7 ns pre-run missed it. The
  pre-run now stops at the first feedback edge.

At slow_hot the loop first ran away: the feedback divider took only 22 of 96 lane-clock edges, because the
real lane clock there reaches only 1.04 V with 62 ps edges and 46% duty, and the divider's three-gate clock
input turned that into an internal clock that never fell below 0.83 V. The divider's input path was rebuilt
(`div16_tspc-lane-clock.md`), and slow_hot then locked.
