# Cost of the longest run

The loop bench runs the whole transistor deck (about 600 devices, most of them PSP) at a maximum step of
3 ps, which gives at least 52 steps for each 6.4 GHz cycle. These are the recorded counts.

| Run | Time points | CPU |
|---|---|---|
| Whole deck at tt, 40 reference cycles after the first comparison (`build/run/r40_tt`) | 69,598 | 1,288 s |
| Whole deck at fast_cold, 40 reference cycles (`build/run/r40_fast_cold`) | 69,516 | 1,352 s |
| 20 ns of the whole deck at slow_hot (`make cost-slow-hot`) | 6,719 | 163 s |
| Pre-run to the first feedback edge, tt / slow_hot | | 48 s / 88 s |
| Six tuning runs of the core, bias and divider at one corner | | about 2 minutes |

A time point costs 18 to 24 ms of CPU, so a nanosecond of the whole deck costs 6 to 8 s. The runs shared
the machine's eight cores with up to five other simulations, so the CPU figures include some slowing from
shared caches.

The bench runs 40 reference cycles after the first comparison: 10 to take the correction, 20 to settle and 10
to judge the lock. With the tuning runs and the pre-run a corner takes about 25 minutes of CPU. Each corner's
whole run is under 30 minutes, so the whole run serves at every corner and the two-run path is not used. The
sign-off tool runs the three corners side by side, and the bench's `minutes` is 60 to leave room for a slower
machine.
