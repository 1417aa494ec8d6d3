# Cost of the loop bench

The loop bench runs the whole transistor deck (about 650 devices, most of them PSP) at a maximum step of
3 ps, which gives at least 52 steps for each 6.4 GHz cycle. A time point of the whole deck costs 22 to 24 ms
of CPU, so a nanosecond costs 7.5 to 8 s at tt and about 8 s at slow_hot (20 ns of the first deck at slow_hot
took 6,719 time points and 163 s).

## Whole run or two runs

From a start of 0.34 to 0.41 ns and 40 to 90 mV, the whole deck is still 30 to 71 ps from lock after 30
reference cycles at tt (runs step of build/run/loopdev/tt and tt2, schematic), and the feedback stand-in's
settling run needs 40 to 80 cycles to come within 10 ps. A whole run to lock and ten judged cycles is then
60 to 90 cycles, 300 to 450 ns of the whole deck, or 40 to 60 minutes of CPU for that run alone, against
about 35 minutes for a corner. Every corner therefore takes the two-run path, fixed in the bench's `PATH`.

## Recorded runs

CPU seconds and time points of each run of one corner, two-run path, all on one ngspice thread while the
machine ran up to eight simulations.

| Run | tt, first core (loopdev/tt) | tt, reworked core (loopdev/tt3) | slow_hot (loopdev/slow_hot) |
|---|---|---|---|
| Six tuning runs, 10 ns each | 145 s | 152 s | 148 s |
| Pre-run to the divider's first edge | 38 s | 49 s | 81 s |
| Step, 30 cycles after the stepped comparison | 54,009 points, 1,213 s | 54,264 points, 1,148 s | 56,456 points, 1,161 s |
| Settling run with the stand-in | 200 cycles, 24,156 points, 224 s | 160 cycles, 19,705 points, 171 s | 160 cycles, 19,156 points, 183 s |
| Pre-run from the settled state | 35 s | 46 s | 81 s |
| Ten cycles from the settled state | 20,580 points, 403 s | 20,604 points, 471 s | 22,733 points, 456 s |
| Pump and filter runs for the model | 3 s | 5 s | 57 s, of which 54 s for the pump's pulses |
| Corner | 2,061 s | 2,042 s | 2,180 s |

The second pre-run from the settled state, added after the slow_hot run, costs one more reference cycle
of the whole deck than the first (about 85 s at tt and 140 s at slow_hot, estimated from these rates, not
run), which brings slow_hot to about 39 minutes.

## Runs with the final bench

The design runs `python3 benches/loop.py --corner CORNER --run build/run/loop/CORNER` (schematic), with the
second pre-run and the final starts, while the machine ran up to sixteen simulations on eight cores:

| Run | tt | slow_hot | fast_cold |
|---|---|---|---|
| Six tuning runs | 141 s | 137 s | 123 s |
| Pre-run to the divider's first edge | 56 s | 104 s | 46 s |
| Step | 54,264 points, 1,080 s | 56,456 points, 1,070 s | 53,966 points, 984 s |
| Settling run, 160 cycles | 19,679 points, 162 s | 19,156 points, 157 s | 20,463 points, 171 s |
| Two pre-runs from the settled state | 112 s | 196 s | 139 s |
| Ten cycles from the settled state | 20,604 points, 384 s | 22,702 points, 440 s | 20,516 points, 452 s |
| Pump, pulse and filter runs for the model | 70 s | 49 s | 55 s |
| Corner | 2,004 s | 2,152 s | 1,971 s |

So a corner costs 33 to 36 minutes of CPU, and the bench's `minutes` of 60 leaves room for a loaded machine.

The step run is fixed at about 150 ns because it must hold the rise and the first overshoot, so it sets most
of the cost. The settling run was cut to 160 cycles after the first tt run, in which the error crept by only
1.2 ps over the last 120 cycles.
