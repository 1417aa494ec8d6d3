# div16_tspc: first stage too slow for 4 GHz at slow_hot

## What was seen

The first cell had one input inverter driving stage 1 and cleared each stage with a series pMOS in the output pull-up plus an nMOS to ground. In `benches/div16_tspc.sp` at slow_hot it divided correctly at 3.2 GHz but gave no valid output at 4.0 GHz (`ok_4g_slow_hot = 0`). A second version with a NAND clock gate and one driver passed 4.0 GHz but failed at 4.2 GHz, which left no margin. A third version with a sharp `c1` still failed at 4.0 GHz, because stage 1 itself was too slow.

## Cause

Two things limited stage 1. The internal clock swung only from about 0.2 V to 1.2 V at slow_hot, because a single inverter of input size could not drive the 6 fF of stage 1 clock gates with sharp edges. The series reset pMOS doubled the pull-up stack of `q1`, so `q1` rose too slowly to finish within the 125 ps clock-high phase. With a sharp clock, `b1` still did not discharge within the high phase until the evaluate stack and the `q1` pull-up were widened.

## Fix

- The clock path became three gates (small input inverter, buffer, gated inverter with a wide static header), so `ck` still sees about 3 fF while `c1` rises in 54 ps at tt and 78 ps at slow_hot.
- Reset moved to the clock gate: `c1` is held low in reset and the clear nMOS on each `qk` never fights, so the pull-ups are single devices.
- Stage 1 was widened (evaluate stack 1.6 µm, `q1` pull-up 2.4 µm) and stage 2 scaled to about 2/3 of it.

Stage 1 now divides at 4.6 GHz at slow_hot and fails at 4.8 GHz.
