# Loop filter

The filter is third order and passive, on rppd and cap_cmim. R1 and C1 run from the pump node `in` to ground and set the zero. C2 (0.5 pF) with the capacitance that the pump node sees besides C1 sets the second pole, and R3 with the varactors, the monitor inputs and the wiring at `vtune` sets the third. There is no drawn C3, because the vtune side already gives about 0.4 pF. The first cut had no drawn C2 either, to keep phase margin at the high end of the loop gain (see the note "lpf: phase margin at the top of the gain spread"). Without it the pump node swung by about 300 mV on each pulse and the pump delivered 25 to 30% less charge than its DC current, which left the bandwidth under 3 MHz, so C2 now trades 7 to 10° of margin for that charge (see the note "lpf: C2 at the pump node").

| Part | Value | Reason |
|---|---|---|
| R1 | 13.35 kΩ (rppd 1 × 51.7 µm) | sets the bandwidth, 4.8 MHz with Icp 300 µA, N = 32 and Kvco 250 MHz/V |
| C1 | 21.6 pF (four 60 × 60 µm plates) | about 21 times C2 with the rest of what the pump node sees |
| C2 | 0.5 pF (18 × 18 µm) | holds the pump node within about 50 mV of a 100 ps pulse |
| R3 | 2 kΩ plus its switch, about 2.5 kΩ | third pole near 160 MHz with the vtune side, over 30 times the bandwidth |
| Rf, Cf | 2 MΩ, 10 pF | filtered vmid for hold |
| hold switch | 24 µm nMOS, 48 µm pMOS | about 400 Ω at vmid, slow_hot |

R1 is the one value that sets the bandwidth. Because the crossover sits where |Z| is close to R1, the bandwidth scales with Icp·Kvco·R1. When the core's measured Kvco at the lock point differs from 250 MHz/V, R1 is scaled by 250 MHz/V over the measured value, and C1 is left alone. The margin then moves by less than a degree for a change of 20%.

## Hold

While `hold` is high, the pump ties `in` to `vmid`, and the filter does two things: a transmission gate in series with R3 opens, and a wide transmission gate ties `vtune` to `vmf`, which is vmid through 2 MΩ and 10 pF. With R3 cut off, neither R3's own noise nor the noise of `in` (the bias string and the pump's hold gate) reaches the varactor. What is left at `vtune` is the thermal noise of the hold switch, which reaches `vtune` in full because the 10 pF is far larger than the varactor, and the current noise of the 2 MΩ into 10 pF (1.6 nV/√Hz at 1 MHz and 105 °C).

The 2 MΩ and 10 pF settle in 20 µs, which is too slow for the band search. A bypass gate across the 2 MΩ is closed while `hold` is low, and a starved pull-up on a 1.5 pF node keeps it closed for about 3 µs after `hold` rises, or after power-up with `hold` already high. In hold the pump loads `vmid` with C1 through R1, so `vmid` itself needs about 2 µs to settle, and `vmf` follows it through the bypass until then.

A start-up check of the filter alone (a scratch testbench in `build/run/pump/holdchk`, not kept: vdd ramped in 100 ns with `hold` high, vmid through 6 kΩ, `in` tied to vmid through 5 kΩ as the pump's gate does, 0.3 pF on `vtune`) gives `vtune` within 0.6 mV of vmid at 3 µs at slow_hot and 1.2 mV at 8 µs. At fast_cold the pull-up is stronger and the bypass opens near 1.5 µs, before vmid has settled, so `vtune` is 15 mV low at 2 µs and 12 mV low at 8 µs, recovering through the 20 µs filter. That is under 4 MHz at 250 MHz/V, a tenth of a count of the search.

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `in` | in | pump output |
| `vtune` | out | varactors and monitor |
| `hold` | in | logic level, high ties `vtune` to the filtered vmid and cuts off R3 |
| `vmid` | in | 0.5·vdd from the bias string |

## Results

Schematic figures from `benches/lpf.sp`: the bias cell, the idle pump, the filter, the core (band 7, eight pairs, `vco_en` low) with its coil, and the monitor, with vtune at 0.5·vdd. The loop gain is Icp·Kvco·Z(s)/(N·s) with the pump's sampling lag of half a reference period, and Z is the measured transimpedance from `in` to `vtune`. The capacitance seen is the sum of the parts, each measured alone at 20 MHz.

With C2 (run folders `build/run/lpf/CORNER`):

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| `bw_mhz` | 4.49 | 4.84 | 4.12 |
| `pm_deg` | 57.3 | 53.4 | 59.8 |
| `c_filter_in_ff` | 534 | 577 | 493 |
| `c_seen_ff` (with 10 fF of wire at `in`) | 1030 | 1069 | 997 |
| `hold_noise_nv` at 1 MHz | 2.50 | 3.46 | 1.98 |

The deck takes the pump's DC current and Kvco at 250 MHz/V, so its bandwidth lies above what the loop sees with the pump's charge per pulse, and its margin below; the blocks bench gives the loop's own figures. Before C2 the deck gave the table below, and the spread after it is from before C2 too.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| `bw_mhz` | 4.77 | 5.25 | 4.30 |
| `pm_deg` | 65.8 | 63.8 | 66.5 |
| `c_pump_ff` | 100 | 105 | 97 |
| `c_vtune_loads_ff` | 347 | 339 | 357 |
| `c_filter_in_ff` | 45 | 39 | 53 |
| `c_filter_vtune_ff` | 47 | 50 | 45 |
| `c_seen_ff` (with 10 fF of wire at `in`) | 549 | 542 | 562 |
| `hold_noise_nv` at 1 MHz | 2.52 | 3.47 | 2.01 |

Before C2, C1 was 39 to 40 times the capacitance seen; with C2 it is about 21 times. `c_filter_in_ff` holds R3's switch, the wire and about 13 fF of C1 that R1 does not hide at 20 MHz, and `c_filter_vtune_ff` holds the hold switch and the wire.

The same deck with Kvco at 75% and 125% of 250 MHz/V (copies with `kvco` changed, run folders `build/run/pump/spread3`):

| Corner, Kvco | `bw_mhz` | `pm_deg` |
|---|---|---|
| tt, 312.5 MHz/V | 5.87 | 63.1 |
| slow_hot, 312.5 MHz/V | 6.42 | 60.2 |
| slow_hot, 187.5 MHz/V | 4.01 | 67.3 |
| fast_cold, 187.5 MHz/V | 3.28 | 67.1 |

The corners move R and C together. To spread them apart, we put the tt values as seen (R1 13.35 kΩ, C1 21.6 pF, 155 fF at `in`, 2.5 kΩ and 394 fF at `vtune`) into the loop model and took every combination of Icp·Kvco ±25%, R ±10% and C ±10%. The model gives 4.76 MHz and 65.4° at nominal, against 4.77 MHz and 65.8° from the deck, and its worst case is 59.0° at Icp·Kvco +25% with R and C both +10%, with the bandwidth between 3.28 and 6.40 MHz. This spread and the Kvco copies above predate C2, and no spread run with C2 is recorded here; the corners' own figures with C2 are in the datasheet.

The capacitance of the vtune loads is the small-signal value of the idle core with its varactors (band 7, eight pairs). It moved between 160 and 350 fF while the core was being reworked, and it sets the margin more than anything in this block. In the model each 100 fF more at `vtune` costs about 3° at the top of the spread (56.0° with 494 fF), so about 60 fF more than today's loads would take the worst case below 57°. Growing C1 with the count would win back only part of it, because R1 is fixed by the bandwidth. An oscillating varactor averages its capacitance over the swing, which the idle measurement does not show.
