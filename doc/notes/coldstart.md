# Cold-start lock time

The blocks bench prints `cold_lock_us`, the time from `bias_en` to lock on the worst start-up path. It is a model figure at every corner. The logic's part is counted in clk_ctl cycles (10 ns) from `rtl/pll_timing.svh`, and the loop's part comes from `Loop.step` with the corner's fitted filter, charge-per-pulse Icp and Kvco. No transistor run covers start-up.

## Path to the last fall of hold

`model/coldstart.py` reads every `localparam int` of the timing file and refuses a file that lacks a constant or holds a line it cannot read. The worst path runs all four counts of the search (codes 0 and 15, then two codes of the window they place), all `RETRY_MAX` retries and then the return to the band tried first. It is 1,560 clk_ctl cycles, 15.60 µs.

| Part | clk_ctl cycles | Time |
|---|---|---|
| Bias | `T_BIAS + 1` | 1.01 µs |
| Oscillator and dividers | `T_VCO + 1 + T_DIV + 1` | 0.60 µs |
| Band search | `4·(T_STEP + 1 + WIN + 8) + T_STEP + 1 + 1` | 7.00 µs |
| Retries | `RETRY_MAX·(T_SETTLE + 1 + T_STEP + 1 + 1)` | 4.66 µs |
| Return to the band tried first | `T_SETTLE + 1 + T_STEP + 1 + 1` | 2.33 µs |

Each of the logic's timers ends one cycle after it reaches zero, the accept window is read in a cycle of
its own, and `hold` leaves the sequencer through a flop one cycle after the search moves it. The logic
bench's `start_timing` case holds these counts against the RTL in both divider start states. On the path
with a retry and a return, hold falls at 8.604, 10.932 and 13.263 µs after the start in the RTL against
8.61, 10.94 and 13.27 µs counted, and on the path with one retry at 8.590 and 10.922 µs (run folder
`build/run/logic_h/tt`).

The 8 cycles after each count are the counter's handshake (two-flop synchronisers each way and one fb2 cycle). `T_ACK` is only its timeout, so it does not appear. We count the return because the last retry's read can still find the two neighbours on opposite sides, and the search then raises `hold`, steps back and waits `T_STEP` before the final fall.

## Settling after the last fall

The model starts with every filter capacitor at vmid (vdd/2) and the lock point at either end of the wide window, 0.25·vdd and 0.75·vdd. A lock point at a window end works on that end of the tuning curve, so the loop is run at both Kvco ends of every band that can lock. The first reference edge is taken at the fall of `hold`, and eight first feedback edges are tried, ±1/8, 3/8, 5/8 and 7/8 of the reference period from it.

- Lock is the first reference edge after which the phase error stays within 10 ps until the end of a 1,000-cycle run (5 µs).
- A start that has not held 10 ps for the last 200 cycles raises an error, so the bench never prints a figure from an unsettled run.
- 10 ps is a third of the loop bench's 30 ps lock row, because the model has no static error and the transistor loop adds about 4 ps of its own.
- The accept window's ends (0.35·vdd and 0.65·vdd) are run as well and only logged.

## Results

From the blocks design runs of the extracted core (`build/run/blocks/CORNER`, logs `build/run/blocks-CORNER.log`;
model, with the filter, Icp and Kvco fitted to that run's blocks). The tt and slow_hot runs counted the path
to the last fall of hold before the output flop of `hold` was counted (15.59 µs), and the fast_cold run after
it (15.60 µs). The last column adds the settling to 15.60 µs.

| Corner | Kvco of the bands that lock | Worst settling, wide window ends | `cold_lock_us` of the run | With 15.60 µs |
|---|---|---|---|---|
| tt | 196 to 288 MHz/V | 1.295 µs | 16.885 | 16.895 |
| slow_hot | 188 to 299 MHz/V | 1.575 µs | 17.165 | 17.175 |
| fast_cold | 210 to 270 MHz/V | 1.045 µs | 16.645 | 16.645 |

The settling hardly moves with Kvco or the lock point, since the worst starts are those with the feedback
edge 7/8 of a period away, and the detector needs 1.0 to 1.6 µs to pull that in. The accept window's ends
settle 0.03 to 0.06 µs sooner.

## Caveats

- The lock flag rises later than the figure, after `LOCK_RUN` windows of `WIN_LOCK` cycles (1.28 µs) and their handshakes. The row takes lock from the phase error, and `T_LOCK_WAIT` (10 µs from the end of the search) leaves room for both.
- The model holds Kvco constant over the swing from vmid to the lock point, so the two ends of each band bracket the real curve.
