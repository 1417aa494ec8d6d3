# Control logic

The logic runs on `clk_ctl` (100 MHz, the reference divided by two) and holds the register block, the
start-up sequencer, the counting band search, the window counter on `fb2` and the lock detector. It is
synthesisable SystemVerilog in `rtl/`, with every wait, window and limit in `rtl/pll_timing.svh`. The model's
cold start reads the same file. The register map and the fail causes are in the datasheet.

| Module | File | Function |
|---|---|---|
| `pll_ctrl` | `pll_ctrl.sv` | Top level, reset bridge, the monitor's synchronisers and the abort of a restart |
| `pll_regs` | `pll_regs.sv` | APB3 registers, the MASK checks and the sticky flags |
| `pll_seq` | `pll_seq.sv` | Bias, oscillator and divider start-up, search or manual band, lock and relock, the output flops |
| `pll_search` | `pll_search.sv` | Counts of codes 0 and 15, dead-tank test, two trials in the window they place, accept window and retries |
| `pll_count` | `pll_count.sv` | `fb2` edge counter with its request and acknowledge across the two clocks |
| `pll_lockdet` | `pll_lockdet.sv` | Lock from four 32-cycle windows inside the wide window, loss from a 128-cycle window, vtune or a stopped `clk_ctl` |
| `pll_watchdog` | `pll_lockdet.sv` | The `locked` pin in the `fb2` domain, cleared when `clk_ctl` stops |
| `pll_sync` | `pll_sync.sv` | Two-flop synchroniser and reset bridge |

## Sequence

A start (CTRL enable and start) raises `bias_en`, waits `T_BIAS` (1 µs), raises `vco_en`, waits `T_VCO`
(0.5 µs), releases the dividers and waits `T_DIV`. Every count of the search is taken with `hold` high, `T_STEP`
(0.3 µs) after the band was set, over `WIN` = 128 cycles, so one count is 50 MHz at the oscillator.

- The first two counts are codes 0 and 15. A healthy core counts them about ten apart (8.7 at fast_cold,
  11.9 at slow_hot), and a dead tank with a free-running divider counts both the same, give or take one. Less
  than `DEAD_DIFF` = 4 between them, or code 15 counting more than code 0, ends the search with cause 1.
- A straight line through the two counts gives the code where the count crosses 128, rounded half up. The
  other two trials search the four codes from one below it, as the last two bits of a binary search would: a
  code that counts 128 or more is not slow, so the search moves to more capacitance. The search ends on the
  slowest code of the four that is not slow, as the old binary search did.
- `hold` then falls, and after `T_SETTLE` (2 µs) the accept window is read. Outside it the band steps once in
  the direction the comparators show (vtune high means the band is too slow, so the code falls) with `hold`
  high again, at most `RETRY_MAX` = 2 times. When two neighbours read on opposite sides, the logic returns to
  the one it tried first, unless that one read outside the wide window and the present one did not. A step
  past code 0 or 15 ends in `cal_fail` with cause 2.

The search still takes four counts, so the worst path to the last fall of `hold` is 1,560 `clk_ctl` cycles
(15.60 µs, note "Cold-start lock time"). The window placement costs no cycle, because it is worked out
combinationally from the two counts when the second one arrives.

With the CTRL test bit set the search ends after the counts with `hold` high. The lock detector is held in
reset while `hold` is high, so `locked` never rises in that state however the counts read.

## Restarts and aborts

START written again, or `enable` falling, sends the search, the counter and the lock detector to idle in the
same cycle as the sequencer restarts, and drops `locked` at the next edge. The sequencer also holds the
dividers in reset, which resets the counter's `fb2` domain. A window cut by either ends as a timeout, never as a
count, and a window that starts while the last handshake has not drained waits up to `T_ACK` for it.

## Counter

The counter's domain has its own reset bridge on `fb2`, so it stays in reset while `fb2` is absent. The
request is high for exactly the window, the counter counts `fb2` edges while the synchronised request is
high, and its acknowledge is the request delayed once more. The control side reads the count once the
acknowledge has fallen, and gives up after `T_ACK` cycles, or at once when no acknowledge came during the
window.

## Outputs and the lock pin

`hold`, `band`, `vco_en`, `bias_en`, the dividers' reset, the mask and `icp` leave the logic from flip-flops in
the `clk_ctl` domain. The `locked` pin comes from a flip-flop in the `fb2` domain.

- The pin follows the `clk_ctl` lock flag through a reset bridge. It clears asynchronously when the flag falls,
  so it needs no `fb2` edge to fall, and it rises two `fb2` edges after the flag.
- `clk_ctl` toggles a heartbeat every `BEAT` = 4 cycles. When the `fb2` domain sees no heartbeat edge for
  `T_WATCHDOG` = 16 `fb2` cycles, the pin falls and stays low. In the bench it fell 0.20 to 0.22 µs after the
  reference stopped.
- The stop is passed back to the `clk_ctl` domain, so when the reference returns, the lock detector reports a
  loss and the sequencer relocks or reacquires as for any other loss.

APB needs `clk_ctl`, so STATUS cannot be read while the reference is stopped.

## MASK writes

A MASK write without exactly `K_SEL` pairs is refused. So is any MASK write from the bias state to the end of
the search (states 1 to 5), except with the CTRL test bit set, because production test swaps masks with
`hold` high. A refused write keeps the old mask, sets STATUS bit 12 and answers with `pslverr`, as do a write
to COUNT or ID and any access to an unmapped address.

## Bring-up code

`fw/pll_bringup.c` checks the ID, refuses a stored mask without `K_SEL` pairs or an `icp` outside 0 to 3, and
parks the loop: it clears CTRL and polls STATUS until the state reads off (every 10 `clk_ctl` cycles, at most
10 times). It then loads the mask and checks that it stuck, starts the search with auto relock and the stored
or default `icp`, and polls STATUS every 100 `clk_ctl` cycles, at most 60 times. On `cal_fail` or when the
polls run out it clears CTRL, which turns the bias, oscillator and dividers off with `hold` high, and returns
an error.

## Logic bench

`benches/logic.py` builds the RTL in Icarus under cocotb and the bring-up code with gcc. The plant in
`model/plant.py` makes `fb2` and the four comparator outputs from the band, the mask, `icp` and its own
vtune. R1 and C1, `icp` and the pump's charge per pulse come from the blocks design run at tt on the extracted
core, and so does each band's frequency at the window's ends (`model/band_map_tt.json`, written by
`model/band_map.py`, whose label names the run). The pump's output is clamped at 0.079 and 1.179 V, where each
source of the pump deck (`benches/cp.sp` at tt) has fallen to half its current. The drift of a fixed code is
the `make drift` run of the drift note. With the reference stopped the plant's detector holds DN. In cocotb
2.1 `bridge` and `resume` are in `cocotb.task`.

Every case that can start from either divider state runs both, each on a harness of its own, and every case
that waits for lock also stops on `cal_fail` and prints the cause with the counts the search took. A design
run on another corner's map is `python3 benches/logic.py --map MAP --run build/run/...`, with the map written by
`model/band_map.py LOG --corner C --out MAP`.

Cases where the measured map cannot make the search miss use maps of their own. With a count resolution of
50 MHz and a reach of more than 200 MHz over the pump's range, no band that the search keeps on the measured
map misses 6.4 GHz. Those maps put band 9 at 6.375 GHz at vmid (127.5 counts), so that it reads 128 in one
divider start state and 127 in the other, keep a step of 65 MHz elsewhere, and put codes 0 and 15 on whole
counts, so that both start states place the same window (note "logic bench: band maps that tripped the
dead-tank check").

| Case | What it checks | Covers |
|---|---|---|
| `reset_outputs` | No unknown output bit in reset or after release | reset test |
| `registers` | Reset values, ID, icp pin, BAND, unmapped address, writes to COUNT and ID refused | |
| `cold_start` | Lock on the measured map within 20 µs, in the accept window, no slip for 20 µs | |
| `smallest_step` | Every step 26.15 MHz, the smallest of the three blocks runs: lock, codes 0 and 15 counted first | DR-37 |
| `manual_band` | Manual mode locks in the BAND code with no trial counts | |
| `band_miss_12mhz` | Band 9 reaches 6.388 GHz at most | DR-5 |
| `band_miss_one_band` | Band 8, a whole step faster, holds 6.4 GHz | DR-5 |
| `dead_tank_free_running` | `fb2` at the CML divider's free-running 3.80 GHz / 32, cause 1 | DR-6, DR-37 |
| `dead_tank_6g4` | `fb2` at 100 MHz whatever the band, cause 1 | DR-6, DR-37 |
| `feedback_absent` | No `fb2` at all, cause 3 | |
| `range_end_fast`, `range_end_slow` | Every band too fast or too slow: cause 2 at code 15 or 0, no wrap | DR-6 |
| `accept_window_step` | Band 9 locks at 0.81 V, band 8 accepts | DR-13 |
| `between_bands` | Band 9 locks at 0.81 V and band 8 at 0.27 V, band 9 kept in both orders | DR-27 |
| `start_timing` | The RTL's falls of hold against the cold-start model's count, a retry and a return in one start state | cold start |
| `loss_and_relock` | The map moves by 130 MHz, loss is flagged and the search relocks in another band | DR-37 |
| `lock_timeout` | Without auto relock a loss that never relocks ends in cause 3 with `cal_done` clear | |
| `start_twice` | START again in the count of code 15, and again while locked: both restart from code 0, with no count from a cut window | DR-38 |
| `enable_toggled` | `enable` falling in the count of code 15 leaves search, counter and lock detector idle | DR-38 |
| `reference_stopped` | `clk_ctl` stopped while locked: the pin falls, loss is flagged when it returns, and the loop relocks | DR-39 |
| `mask_count` | Masks of 0, 7, 9 and 16 pairs refused and flagged | DR-16 |
| `mask_during_search` | A MASK write in the search is refused and flagged, taken once locked and in test hold | |
| `test_hold` | Test bit: `hold` stays high, the lock detector and `locked` never rise, `fb2` runs | DR-12, DR-31 |
| `drift_cold_to_hot`, `drift_hot_to_cold` | Calibrated at −40 or 105 °C, swept to the other end in 40 µs | DR-7 |
| `c_bringup` | The C code loads mask 0x3C3C and `icp` 2 and returns locked | |
| `c_bringup_during_search` | The C code called during a search parks the loop, loads its mask and locks | |
| `c_error_path` | The C code on a dead tank returns cal_fail and disables; a stored 12-pair mask is refused | |
