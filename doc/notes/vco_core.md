# vco_core

The core is an nMOS-only LC oscillator at 6.4 GHz without its coil. Sixteen unit pairs of cross-coupled sg13_lv_nmos (W = 1.5 um, L = 0.13 um) sit between the tank nodes and ground, each behind two nMOS drain switches driven by its enable `m0` to `m15`. The gates of every pair stay on the tank, so a disabled pair still loads it with its gate capacitance and the frequency moves with the pair count. A pMOS current source feeds the coil's centre tap `ct` from vdd, so the tank's common mode sits at one Vgs of the unit device (0.67 to 0.89 V, depending on corner and pair count).

The tail is mirrored from the 20 uA into `ib_vco`: an nMOS diode, a 5:1 nMOS mirror into a pMOS diode, and a 25:1 pMOS tail (2.5 mA). The tail's gate is filtered by 50 kohm and 10 pF (time constant 0.5 us), which charges as soon as the bias runs. `vco_en` switches a wide pMOS between the tail and `ct` and never touches the filter. While `vco_en` is low, a twin switch steers the tail current into a diode-connected nMOS, so the tail's drain does not move and its Cgd does not kick the filter when the core is enabled (see `vco_core-enable-kick.md`). The core therefore draws the tail current whether enabled or not.

The band bank has four binary bits, each a cap_cmim, an nMOS switch and a second cap_cmim across the tank. The unit cap is 18 fF. Each bit's two inner nodes are biased through 40 kohm from a small inverter that gives 0 V when the bit is on and `ct` when it is off, so an off switch sits near the tank's common mode and stays off. The MSB cap is 4% under 8 units to keep the 7 to 8 step even.

The varactors are sg13_lv_nmos (W = 14 um, L = 0.5 um) with source, drain and bulk side on `vtune` (bulk on vss) and the gate coupled to the tank through 120 fF. The gates are biased at 0.65 vdd through 10 kohm from a divider with 10 pF. A higher vtune depletes the channel and raises the frequency.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply |
| tank_p, tank_n | inout | tank nodes, coil `p` and `n` |
| ct | inout | coil centre tap, fed by the tail |
| vtune | input | varactor control, 0.3 to 0.9 V, high = faster |
| b0 to b3 | input | band code, b3 the MSB, high code = lower frequency |
| m0 to m15 | input | pair enables, 1 = pair on |
| vco_en | input | opens the tail's output |
| ib_vco | input | 20 uA bias into a diode-connected nMOS (0.49 V at tt) |

The core draws 2.60 mA at tt (3.1 mW, `benches/vco_core.sp`, code 7, vtune 0.6 V), of which 2.5 mA is the tail and 0.1 mA the mirror leg.

## Mask range

We set `K_MIN` = 14 and `K_MAX` = 16. Peaks at fast_cold fall as pairs are added, because the common mode follows the Vgs at the current per device, so the fast_cold peak limit bounds the smallest count, not the largest. At 14 pairs and 2.5 mA the worst device sees 1.39 V. The loop gain at slow_hot grows with the pair count but stays below 2.5 for every mask (see `vco_core-loop-gain.md`).

The frequency drops about 60 MHz (one band step) from 14 to 16 pairs at tt, and about 116 MHz from 10 to 14.

## Results

All figures are schematic figures from the decks named, with 15 fF of divider load per tank node and 10 pairs unless stated. The slow_hot and fast_cold runs of `benches/vco_core.sp`, the band copies and the tuning tables were made before the dump switch was added. Its only load in the running state is the off switch on the tail node, and the tt rerun moved no frequency by more than 2 MHz.

`benches/vco_core.sp`, frequency in GHz at vtune 0.3 / 0.6 / 0.9 V:

| Code | tt | slow_hot | fast_cold |
|---|---|---|---|
| 0 | 6.843 / 6.933 / 6.994 | 6.694 / 6.786 / 6.826 | 6.987 / 7.074 / 7.153 |
| 7 | 6.337 / 6.414 / 6.458 | 6.161 / 6.243 / 6.266 | 6.507 / 6.581 / 6.643 |
| 8 | 6.277 / 6.353 / 6.395 | 6.099 / 6.180 / 6.201 | 6.448 / 6.522 / 6.582 |
| 15 | 5.880 / 5.947 / 5.978 | 5.685 / 5.758 / 5.770 | 6.067 / 6.131 / 6.180 |

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| kvco_b7_mhz_v (0.3 to 0.9 V) | 202 | 175 | 228 |
| kvco_b8_mhz_v | 197 | 171 | 223 |
| amp_v (differential peak, code 7, 0.6 V) | 1.04 | 0.81 | 1.19 |
| i_ma (core supply) | 2.60 | 2.42 | 2.76 |

With 10 pairs, 6.4 GHz falls in code 7 at tt, code 5 at slow_hot and code 10 at fast_cold (codes 4, 5, 9 and 10 were run at slow_hot and fast_cold in a copy of the same deck). The lock point below comes from a quadratic through the three vtune points, and Kvco is its slope there.

| Corner | Code | f at 0.3 / 0.6 / 0.9 V (GHz) | vtune at 6.4 GHz | Kvco there (MHz/V) |
|---|---|---|---|---|
| tt | 7 | 6.337 / 6.414 / 6.458 | 0.53 | 227 |
| slow_hot | 5 | 6.299 / 6.384 / 6.411 | 0.71 | 118 |
| fast_cold | 10 | 6.333 / 6.404 / 6.460 | 0.58 | 215 |

The varactor curve flattens above 0.6 V at slow_hot (about 280 MHz/V from 0.3 to 0.6 V and 90 MHz/V from 0.6 to 0.9 V in code 5), because the gate bias tracks the low supply and the threshold falls with temperature.

`benches/vco_core_table.sp`, tt, frequency in GHz at vtune 0.3 / 0.6 / 0.9 V:

| Code | 10 pairs | 14 pairs | 16 pairs |
|---|---|---|---|
| 6 | 6.396 / 6.474 / 6.520 | 6.278 / 6.355 / 6.397 | 6.217 / 6.293 / 6.334 |
| 7 | 6.336 / 6.413 / 6.457 | 6.221 / 6.297 / 6.338 | 6.162 / 6.237 / 6.276 |
| 8 | 6.276 / 6.352 / 6.394 | 6.165 / 6.239 / 6.278 | 6.107 / 6.181 / 6.218 |
| 9 | 6.219 / 6.294 / 6.334 | 6.111 / 6.184 / 6.222 | 6.055 / 6.127 / 6.163 |

Codes 3 to 5 at the mask ends were run in a copy of the same deck (tt):

| Code | 14 pairs | 16 pairs |
|---|---|---|
| 3 | 6.487 / 6.570 / 6.619 | 6.420 / 6.502 / 6.549 |
| 4 | 6.405 / 6.486 / 6.532 | 6.341 / 6.421 / 6.465 |
| 5 | 6.345 / 6.424 / 6.469 | 6.282 / 6.361 / 6.403 |

At the mask ends, 6.4 GHz falls in code 5 at 0.49 V (14 pairs, Kvco 247 MHz/V) and in code 4 at 0.51 V (16 pairs, 243 MHz/V) at tt. The step from code 3 to 4 (bit 2 on, lower bits off) is about 83 MHz against 60 to 70 MHz elsewhere, so bit 2 is about 3% large. The overlap there is still about half a step at tt.

`benches/vco_core_start.sp`, slow_hot, 14 pairs, code 7, vtune 0.6 V: loop gain 1.85 (small-signal, from the admittance of the oscillator and of a passive copy at the same `ct`), differential Rp 615 ohm, 4.1 ns from a 1 mV kick to 90% of the final amplitude (0.82 V).

`benches/vco_core_enable.sp`, tt, code 7, 10 pairs, vco_en rising at 1 ns behind 100 ohm with a 40 ps edge: the supply current reaches 90% of its final value 1.3 ns after vco_en and the differential amplitude reaches 90% at 5.3 ns. The current between 17 and 20 ns is 2.64 mA, 1.5% above the settled 2.60 mA.

`benches/vco_core_peaks.sp`, fast_cold, 14 and 16 pairs, codes 0 and 15, vtune 0.3 and 0.9 V, peak across any terminal pair:

| Device class | Peak (V) |
|---|---|
| cross pair | 1.26 |
| drain switch, enabled | 1.27 |
| drain switch, disabled pair | 1.39 |
| bank switch | 1.29 |
| varactor | 1.33 |
| tail, enable and dump switches | 1.19 |

## Presets for the loop

The tail filter (`pgate`) and the varactor gate bias (`vgate`) have time constants of 0.5 us. Both are charged from the supply and the bias, not from `vco_en`, so an operating point sets them. A run that skips the operating point must preset them.

| Node (core instance `<core>`) | tt value | Note |
|---|---|---|
| tank_p, tank_n | ct +25 mV and ct -25 mV | kick for a quick start |
| ct | 0.79 (10 pairs, operating point), lower with more pairs | tank common mode |
| `<core>.pgate` | 0.64 | tail gate filter, equal to `<core>.pdiode` |
| `<core>.vgate` | 0.78 (0.65 vdd) | varactor gate bias, also on `<core>.gp` and `<core>.gn` |

## Open items

- Loop gain at slow_hot is 1.85 with 14 pairs (start bench), and the scan put 16 pairs near 1.97, short of 2.5.
- The fast_cold peak margin (1.39 V) holds for 20 uA into `ib_vco`. A bias current 20% high at fast_cold would put the disabled switch near 1.5 V.
- Kvco at the slow_hot lock point (118 MHz/V) is well under 190 MHz/V less 25%. A higher varactor gate bias would help, but it eats the 0.12 V of gate margin at fast_cold.
- Band coverage at both mask ends was not run at slow_hot and fast_cold. It was estimated from the 10-pair runs and the tt shift with the pair count.
