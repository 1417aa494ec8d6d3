# First lock on transistors

## The oscillator swap

With only `vco_core` and `coil` on transistors (10 pairs, before the mask range was set), the loop locked at tt
but rang: the error went from 38 ps to -28 ps and came back to -10 ps over 30 cycles
(`build/run/swap_vco_core`, schematic with behavioural blocks). The transistor core's Kvco at the lock point is
268 MHz/V, not the 190 MHz/V of the behavioural one, so the bandwidth was about 40% higher than planned. The
bench now presets vtune from the core's own tuning runs at each corner, and the plan's 190 MHz/V stays open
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
(fast_cold) at the second. The first feedback edge follows the dividers' reset release, which is asynchronous
to the 3.2 GHz clock, so that edge can come up to one clock cycle early (the divider's own note says so). The
loop then saw a starting error of the other sign, and the correction figure, taken from the first comparison,
counted the jump as correction. The bench now takes the starting error at the second comparison, after a
whole divider cycle, and logs the first one as not counted.

The first attempts failed in the bench, not the loop:

- A pre-run that preset the divider state with its reset already released took its first edge from the
  lane buffers' start-up at 2 ns, before the tank had its amplitude. The divider reset is now released at
  4 ns.
- At slow_hot the first feedback edge came 7.7 ns after the release, because the lane buffers' self-bias
  settles slowly there, and the 7 ns pre-run missed it. The pre-run now stops at the first feedback edge, with
  20 ns as its end.
