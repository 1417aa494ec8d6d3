# Control logic

The logic runs on `clk_ctl` (100 MHz, the reference divided by two) and holds the register block, the
start-up sequencer, the counting band search, the window counter on `fb2` and the lock detector. It is
synthesisable SystemVerilog in `rtl/`, with every wait, window and limit in `rtl/pll_timing.svh`. The model's
cold start reads the same file. The register map and the fail causes are in the datasheet.

| Module | Function |
|---|---|
| `pll_ctrl` | Top level, reset bridge and the monitor's synchronisers |
| `pll_regs` | APB3 registers, the MASK count check and the sticky flags |
| `pll_seq` | Bias, oscillator and divider start-up, search or manual band, lock and relock |
| `pll_search` | Binary search with vtune at vmid, dead-tank check, accept window and retries |
| `pll_count` | `fb2` edge counter with its request and acknowledge across the two clocks |
| `pll_lockdet` | Lock from four 32-cycle windows inside the wide window, loss from a 128-cycle window or vtune |
| `pll_sync` | Two-flop synchroniser and reset bridge |

## Sequence

A start (CTRL enable and start) raises `bias_en`, waits `T_BIAS` (1 µs), raises `vco_en`, waits `T_VCO`
(0.5 µs), releases the dividers and waits `T_DIV`. The search then sets each trial code with `hold` high,
waits `T_STEP` (0.3 µs) and counts `fb2` for `WIN` = 128 cycles. A trial that counts 128 or more keeps its
bit, because the band is not slow and a higher code adds capacitance. After the four trials `hold` falls,
and after `T_SETTLE` (2 µs) the accept window is read. Outside it the band steps once in the direction the
comparators show (vtune high means the band is too slow, so the code falls) with `hold` high again, at most
`RETRY_MAX` = 2 times. When two neighbours read on opposite sides, the logic returns to the one it tried
first, unless that one read outside the wide window and the present one did not. Then the lock detector
runs. With the CTRL test bit set the search ends after the counts with `hold` high, and `locked` stays low
however the counts read.

The counter's domain has its own reset bridge on `fb2`, so it stays in reset while `fb2` is absent. The
request is high for exactly the window, the counter counts `fb2` edges while the synchronised request is
high, and its acknowledge is the request delayed once more. The control side reads the count once the
acknowledge has fallen, and gives up after `T_ACK` cycles, or at once when no acknowledge came during the
window.

## Bring-up code

`fw/pll_bringup.c` checks the ID, refuses a stored mask without `K_SEL` pairs or an `icp` outside 0 to 3,
loads the mask and checks that it stuck, starts the search with auto relock and the stored or default
`icp`, and polls STATUS every 100 `clk_ctl` cycles, at most 60 times. On `cal_fail` or when the polls run
out it clears CTRL, which turns the bias, oscillator and dividers off with `hold` high, and returns an error.

## Logic bench

`benches/logic.py` builds the RTL in Icarus under cocotb and the bring-up code with gcc. The plant in
`model/plant.py` makes `fb2` and the four comparator outputs from the band, the mask, `icp` and its own
vtune: R1 and C1, `icp` and the pump's charge per pulse come from the blocks design run at tt, and so does
each band's frequency at the window's ends (`model/band_map_tt.json`, written by `model/band_map.py`). The
pump's output is clamped at 0.079 and 1.179 V, where each source of the pump deck (`benches/cp.sp` at
tt) has fallen to half its current. The drift of a fixed
code is the `make drift` run of the drift note. In cocotb 2.1 `bridge` and `resume` are in `cocotb.task`.

Cases where the measured map cannot make the search miss use maps of their own. With a count resolution of
50 MHz and a reach of more than 200 MHz over the pump's range, no band that the search keeps on the
measured map misses 6.4 GHz. Those maps put band 9 at 6.375 GHz at vmid (127.5 counts), so that it reads
128 in one divider start state and 127 in the other, and keep a step of 65 MHz elsewhere so that the
dead-tank check sees its 3 counts.

| Case | What it checks | Covers |
|---|---|---|
| `reset_outputs` | No unknown output bit in reset or after release | reset test |
| `registers` | Reset values, ID, icp pin, BAND, unmapped address | |
| `cold_start` | Lock on the measured map within 20 µs, in the accept window, no slip for 20 µs | |
| `manual_band` | Manual mode locks in the BAND code with no trial counts | |
| `band_miss_12mhz` | Band 9 reaches 6.388 GHz at most, both divider start states | DR-5 |
| `band_miss_one_band` | Band 8, a whole step faster, holds 6.4 GHz, both start states | DR-5 |
| `dead_tank_free_running` | `fb2` at the CML divider's free-running 3.80 GHz / 32 | DR-6 |
| `dead_tank_6g4` | `fb2` at 100 MHz whatever the band | DR-6 |
| `feedback_absent` | No `fb2` at all, cause 3 | |
| `range_end_fast`, `range_end_slow` | Every band too fast or too slow: cause 2 at code 15 or 0, no wrap | DR-6 |
| `accept_window_step` | Band 9 locks at 0.81 V, band 8 accepts | DR-13 |
| `between_bands` | Band 9 locks at 0.81 V and band 8 at 0.27 V, band 9 kept in both orders | DR-27 |
| `start_timing` | The RTL's falls of hold on a path with a retry and a return, against the cold-start model's count | cold start |
| `loss_and_relock` | The map moves by two bands, loss is flagged and the search relocks | |
| `mask_count` | Masks of 0, 7, 9 and 16 pairs refused and flagged | DR-16 |
| `test_hold` | Test bit: `hold` stays high, `locked` never rises, `fb2` runs | DR-12, DR-31 |
| `drift_cold_to_hot`, `drift_hot_to_cold` | Calibrated at −40 or 105 °C, swept to the other end in 40 µs | DR-7 |
| `c_bringup` | The C code loads mask 0x3C3C and `icp` 2 and returns locked | |
| `c_error_path` | The C code on a dead tank returns cal_fail and disables; a stored 12-pair mask is refused | |
