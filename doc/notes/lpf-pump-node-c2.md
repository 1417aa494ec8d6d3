# lpf: C2 at the pump node

## What was seen

The bandwidth row missed 3 MHz at the smallest Kvco (2.92 MHz at tt, 2.86 MHz at slow_hot), because the detector and pump moved 25 to 30% less charge per unit of phase error than the pump's DC current (see the pulse-gain note of the pump). The filter had no drawn C2, so the pump node `in` saw only about 0.1 pF of its own, and a 100 ps pulse of 300 µA moved it by about 300 mV.

## Cause

While a source is steered to `in`, its drain node follows `in`, and the drain's capacitance is charged from the source's own current. When the pulse ends, the source is steered back to `dump`, and that charge goes to the dump buffer, not to the filter. The larger the swing at `in`, the more of each pulse is lost. It also takes headroom from the UP source at the top of the window. A scratch run of the pulse deck at tt with vtune 0.6 V and C2 added at `in` (`/tmp/c2`, schematic, not kept) gave:

| C2 | Up | Down | DC |
|---|---|---|---|
| none | 217 µA | 275 µA | 298 µA |
| 0.4 pF | 258 µA | 307 µA | 298 µA |
| 1 pF | 286 µA | 311 µA | 298 µA |

## Attempts

1. Icp up by 13% (17 fingers in each main source and switch instead of 15, `/tmp/icp/cp_340.sp`, schematic). The pump's own deck gave 340 µA with the mismatch, leakage and dump error of the 15-finger pump (the dump 47.5 mV from `out` one-sided at slow_hot, against 41.9 mV). It would have moved the bandwidth by 13% and left the loss in place, so we stopped its bench runs and did not keep it.
2. C2 of 0.5 pF (cap_cmim 18 × 18 µm) from `in` to ground, kept. The model with the fitted tt filter put the loss of margin at 7 to 10° over the Kvco spread, where 1 pF would take it to about 49° at the top.

## Result

Design runs of the blocks and pump benches after the change (`build/run/blocks/CORNER`, `build/run/pump/CORNER`; charge per pulse and pump bench schematic, bandwidth and margin model). The runs before it are in `build/run/icp300/`.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Charge per unit of phase error, up and down | 249.5, 261.9 µA | 213.6, 246.8 µA | 263.3, 291.1 µA |
| Before C2 | 213.4, 224.7 µA | 178.6, 227.4 µA | 218.7, 272.9 µA |
| Bandwidth at the smallest and largest Kvco | 3.25 to 4.41 MHz | 3.08 to 4.60 MHz | 3.41 to 4.27 MHz |
| Phase margin | 58.3° to 62.0° | 58.5° to 64.0° | 60.2° to 62.0° |
| Jitter, 10 kHz to 100 MHz | 0.80 ps | 0.72 ps | 0.91 ps |
| Static error, worst of three lock points | 4.2 ps | 4.4 ps | 4.2 ps |
| Reference spur, worst of three lock points | −67.2 dBc | −67.2 dBc | −68.1 dBc |

C1 is now about 20 times C2 with the other capacitance at the pump node. The UP side still delivers 14 to 19% less than its DC current at tt and slow_hot, so the loss is smaller but not gone.
