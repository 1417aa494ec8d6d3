# CI: the clean-clone run went past its two hours

## What was seen

The clean-clone `.ci/run` of 25d8b75 did not finish within its 7,200 s. On this machine (8 cores) the
specification's rows alone took 5,779 s, and the faults came after them. The CI of f1bee12 had taken
4,423 s in all, with 3,063 s for the rows and 1,289 s for the faults.

## Cause

Every bench is bound by CPU, so the rows take about their CPU time divided by eight. The CPU of the rows
in that CI, read from each run's log:

| Bench | Runs | CPU |
|---|---|---|
| `pump` (three lock points) | 33 | 13,746 s |
| `pump_mid` (one lock point, the 45-sample draw) | 45 | 6,766 s |
| `blocks` | 7 | about 9,700 s |
| `loop` | 3 | 6,806 s |
| `select` | 1 | 3,483 s |
| `flow`, `logic` | 2 | about 1,300 s wall |

The pump benches took half of it. In each lock point the balance sweep of five lags took 100 to 140 s
of CPU, and the two tuning runs took 19 s. A timing run of one sweep showed where the time goes (one
slow_hot sample's deck, `build/run/speed`):
- 138 s as it is;
- 59 s with the held core replaced by a capacitor;
- 102 s without the monitor.

So the device evaluations of the held core and the monitor dominate. KLU gave no gain (141 s), and
reltol 3e-4 instead of 1e-4 saved 18% but moved the zero by 0.4 ps. Neither was kept. The loads on
vtune stay in the deck.

The `select` bench ran all of its noise runs, 3,483 s of CPU, before it found that seed 9 runs beyond
the band's margin and stopped without a figure.

## Fix (commit 36846f8)

- **Three lags a sweep, 25 ps apart, instead of five 15 ps apart.** Over the 144 five-lag sweeps of the
  CI of 25d8b75, the zero from every other lag (30 ps apart) lay within 0.71 ps of the one from
  adjacent lags. Three lags would have held the zero in 141 first sweeps; the other three take a
  second sweep. On that CI's own headers and netlists (`build/run/i38`), a three-point run takes 260 to
  265 s of CPU against 403 to 482 s, and a one-point run 71 to 81 s against 147 to 167 s.
- **`pump_mid` runs with `--balance-only`.** It has no tuning runs, since no row takes its spur.
- **`select` checks every seed first.** Each seed gets a pre-run at the chosen band before the noise
  runs, about 9 s each. Seed 9 of that CI's headers runs +14.0 MHz from seed 1 there, against a margin
  of 11.2 MHz, so the bench now stops after about 130 s of CPU. The noise runs' own frequencies are
  still checked as before.

Estimate before the run: about 30,000 s of CPU for the rows, about 63 minutes on 8 cores.

## Result and second step

The clean-clone CI of 36846f8 took 103 minutes 17 seconds and ended `SIGNOFF OPEN`. The rows took 4,202 s
against 5,779 s. The pump runs took 10,523 s of CPU (264 to 440 s a run) and `pump_mid` 3,217 s, and
`select` stopped at seed 9's pre-run (+14.0 MHz). The faults took 1,910 s, since sign-off runs each fault's
corners two at a time. The replica fault's pump runs at tt and slow_hot took 16 to 17 minutes each, with their
three lock points in turn and 245 to 301 s of CPU a faulted point. The run at fast_cold started only
after them.

## A second step, taken back

The lock points of a pump run share nothing but the divider's edges, so commit 4cd2058 ran them side by
side, one ngspice each. A tt design run gave the same figures to the last printed digit as the CI's tt run
(`build/run/i38/par_tt`), in about 2.5 minutes of wall time.

In the clean-clone CI of 4cd2058 the pump runs then had three ngspice processes each, and with the
blocks runs the load average reached 37 on the 8 cores. The blocks runs at tt, slow_hot and fast_cold,
which start first, reached their 30-minute time-out (`minutes = 30`) in their mask runs and were stopped
without figures, 30 minutes 4 seconds after they started. That CI would have failed. It was stopped 50
minutes in, and the change was taken back in the next commit. The benches are those of 36846f8 again,
whose clean-clone CI above is the one that holds.

A bench that starts more processes than one takes cores from the runs beside it, under sign-off's own
time-outs. Any later change of this kind must be judged on the whole CI, not on the bench's own wall time.
