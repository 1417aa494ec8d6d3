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
about 35 minutes for a corner. Every corner therefore takes the two-run path, which the bench's command
in `signoff/pll.toml` names with `--path two-run`.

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

## Runs side by side

The bench now runs its independent simulations at once, up to three ngspice runs of one thread each. After
the tuning runs and the two held-vtune runs of the whole deck (`deck_tune_0` and `deck_tune_1`), which give
the deck's own lock point, three chains run side by side:

- the pre-run and the step, which set the corner's wall time;
- the settling run, the two pre-runs from the settled state and the ten locked cycles, since the stand-in
  now takes the deck's lock point from the held-vtune runs rather than from the step;
- the pump, pulse and filter runs for the model, at the same lock point.

The three sampling points of the tuning runs and the two held-vtune runs also run at once. Each run's CPU
time is its own child's, read when ngspice exits.

| Run | tt (loop_h/tt) | slow_hot (loop_h/slow_hot) | fast_cold (loop_h/fast_cold) |
|---|---|---|---|
| Six tuning runs | 79 s | 80 s | 116 s |
| Two held-vtune runs of the whole deck | 112 s | 102 s | 147 s |
| Pre-run to the divider's first edge | 33 s | 57 s | 29 s |
| Step | 54,052 points, 800 s | 56,457 points, 768 s | 53,962 points, 980 s |
| Settling run, 160 cycles | 19,716 points, 116 s | 19,157 points, 93 s | 20,578 points, 123 s |
| Two pre-runs from the settled state | 92 s | 159 s | 105 s |
| Ten cycles from the settled state | 20,597 points, 309 s | 22,696 points, 303 s | 20,514 points, 368 s |
| Pump, pulse and filter runs for the model | 40 s | 39 s | 41 s |
| Corner, CPU | 1,581 s | 1,602 s | 1,911 s |
| Corner, wall | 1,190 s | 961 s | 1,186 s |

Before, a corner took 1,971 to 2,152 s of CPU in one chain (the table above), so its wall time was at least
that, 33 to 36 minutes. It is now 16 to 20 minutes: the tuning runs, the held-vtune runs, the pre-run and the
step, while the settling chain ends 5 to 8 minutes before the step. The CPU time fell too, but by no more than
the spread between loaded and quiet machines, so we do not count on it. These are design runs with the
extracted core and the other blocks as schematics, on a machine that also ran up to ten other simulations.

Two runs at once serve as well as three, since the third chain holds only the pump, pulse and filter runs:
slow_hot with `--jobs 2` took 922 s of wall time and 1,535 s of CPU (loop_h/slow_hot2). With `--jobs 1` the
runs go one after another, as before, and tt took 1,743 s of wall time and 1,741 s of CPU (loop_h/tt2).

The step now sets the wall time alone. It holds the rise and the start of the tail, which the model
comparison needs, and 52 steps for each oscillator cycle, so we left it as it was.
