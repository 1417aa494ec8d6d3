# div16_tspc: clock path lost the pulse on the real lane clock

## What was seen

In the closed loop at slow_hot the I lane clock from the CML-to-CMOS buffer reaches the divider at 3.2 GHz with a swing of 0.01 to 1.04 V, 20 to 80% edges of about 62 ps and a duty of 46%. With that clock `c1` was high for about 81% of the cycle, stage 1 toggled on only 22 of 96 edges and the loop could not lock. The same cell divided correctly at 4.0 GHz with the rail-to-rail 30 ps clock of `benches/div16_tspc.sp`.

A lane-clock testbench (now the `_lane46` and `_lane54` cases of `benches/div16_tspc.sp`) reproduced this at slow_hot with the old cell. With a 1.04 V high level and 46% duty, `q1` stopped toggling and `out` never toggled (`ok_laneclock = 0`). A short debug run with the same stimulus showed why: `ckn` only fell to 0.12 V, `ckp` only rose to 0.69 V and `c1` never went below 0.83 V. At full swing the cell still divided, but `c1` came out at 62% for a 46% input and at 35% for a 54% input.

## Cause

The clock path was three gates: an input inverter of 1.0/0.5 µm, a buffer of 1.6/0.8 µm and the gated inverter that drives `c1` (6 µm pMOS under a 10 µm header, 3 µm nMOS). The input inverter drove the buffer at a fanout of about 1.6 and the buffer drove the gate at a fanout of nearly 4. Both were sized for a sharp input, where each gate has a whole half period to switch.

With 100 ps edges and a reduced high level, the input inverter sees full gate drive only for the short flat top of each pulse. Its output then could not swing to the rail within the narrower half of the cycle, and the buffer behind it, at more than twice the fanout, was slower still. A node that does not reach the rail starts its next edge late, so the narrower half of the clock shrank at every gate whichever its polarity (at full swing a 46% half came out at 38% and 35% on `c1`). At 46% duty and 1.04 V this took the `ck` high pulse away completely before it reached `c1`.

## Fix

The clock path is now five gates with a fanout of 1 to 2 each, so every node swings fully even on a slow, reduced input:

| Gate | Output | pMOS / nMOS (µm) |
|---|---|---|
| input inverter | `ckn1` | 1.2 / 0.8 |
| inverter | `ckp1` | 1.2 / 0.8 |
| inverter | `ckn` | 2.0 / 1.2 |
| buffer | `ckp` | 3.6 / 2.2 |
| clock gate | `c1` | unchanged |

The number of inversions stays odd, so stage 1 still toggles on the falling edge of `ck` and the reset, the clock gate and the state presets are unchanged. The load on `ck` rose from 2.97 to 4.03 fF at tt and the power from 0.373 to 0.512 mW at tt.

## Results

The lane-clock testbench of that version drove `ck` from a PULSE behind 100 ohm with 100 ps edges (10 to 90%), at 3.2 GHz with 46% and 54% duty. The high level was 1.04 V and vdd at slow_hot, and 0.92 vdd and vdd at tt and fast_cold. `rst_n` was high and `out` drove 15 fF. `ok_laneclock` was 1 when every one of 9 output periods was 16 input periods in every case. These figures are from that version of the cell and testbench.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| `fout_mhz` | 200 | 200 | 200 |
| `ok_laneclock` | 1 | 1 | 1 |
| `c1` duty, reduced high level and 46% in | 57.0 | 60.2 | 57.4 |
| `c1` duty, reduced high level and 54% in | 48.6 | 48.8 | 49.4 |

`benches/div16_tspc.sp` still passes with the new clock path:

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| `fout_mhz` at 3.2 GHz | 200 | 200 | 200 |
| `ok_4g_slow_hot` (4.0 GHz in) | 1 | 1 | 1 |
| `p_mw` at 3.2 GHz | 0.512 | 0.444 | 0.581 |
| `cin_ck_ff` | 4.03 | 3.84 | 4.21 |

The sharper `c1` edges kick `q1` a little harder. The stress testbench of that version gave 1.446 V at 3.2 GHz and 1.447 V at 3.46 GHz at fast_cold (`q1` to `q2`), just under the 1.45 V limit, and 1.483 V at 4.0 GHz (see "div16_tspc: floating stack nodes above the 1.45 V limit at fast_cold" for the later fix). The lane clock from the real divider and buffers is now checked in `benches/div16_tspc.sp` as well (see "div16_tspc: TSPC divide-by-16").
