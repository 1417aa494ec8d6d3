# Cost of the longest run

The loop bench runs the whole transistor deck (about 600 devices, most of them PSP) at a maximum step of
3 ps, which gives at least 52 steps for each 6.4 GHz cycle. These are the recorded counts.

| Run | Time points | CPU |
|---|---|---|
| Whole deck at tt, 40 reference cycles after the first comparison (`build/run/loop_full3`) | 69,579 | 1,601 s |
| Whole deck at fast_cold, 40 reference cycles (`build/run/loop_fast_cold`) | 69,502 | 1,444 s |
| 20 ns of the whole deck at slow_hot (`make cost-slow-hot`) | 6,719 | 163 s |
| Seven tuning runs of the core, bias and dividers at one corner | | 40 to 60 s each |

Both the tt and the slow_hot counts give about 23 to 24 ms of CPU a time point, so a run costs close to
7 s of CPU a nanosecond. The runs were made while up to eight other simulations shared the machine's eight
cores, so the CPU figures include some slowing from shared caches.

The bench now runs 30 reference cycles after the first comparison: 10 to take the correction, 10 to settle and
10 to judge the lock. That is about 155 ns, or 18 minutes of CPU, plus about 5 minutes of tuning runs and under
a minute of pre-run, which stops at the first feedback edge. Each corner's whole run is under 30 minutes, so
the whole run serves at every corner and the two-run path is not used. The sign-off tool runs the three
corners side by side, and the bench's `minutes` is set to 60 to leave room for a slower machine.
