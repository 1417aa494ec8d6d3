# lpf: noise of the hold path

## What was seen

The first hold switch tied `vtune` to a filtered vmid (2 MΩ and 10 pF) while R3 stayed in place, and the pump tied `in` to vmid. `benches/lpf.sp` gave 15.9 nV/√Hz at 1 MHz at `vtune` at tt (16.5 at slow_hot) against 4 nV/√Hz. The largest parts were the pump's hold gate, R3, the bias string and R1, each 4 to 6 nV/√Hz.

## Cause

At 1 MHz the 10 pF is 16 kΩ, far more than R3, so the filtered node is not a ground for R3's current. R3's own noise and the noise of `in` reached `vtune` almost undivided.

## Fix

A transmission gate in series with R3 opens in hold, so nothing but the hold switch and the filtered node reach `vtune`. The hold switch was widened to 24 µm nMOS and 48 µm pMOS, because its own thermal noise now reaches `vtune` in full. The hold noise is 2.5 nV/√Hz at tt and 3.5 nV/√Hz at slow_hot.
