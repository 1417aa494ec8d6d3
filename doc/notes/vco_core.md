# vco_core

The core is an nMOS-only LC oscillator at 6.4 GHz without its coil. Sixteen unit pairs of cross-coupled sg13_lv_nmos (W = 1.5 um, L = 0.13 um) sit between the tank nodes and ground, each behind two nMOS drain switches driven by its enable `m0` to `m15`. The gates of every pair stay on the tank, so a disabled pair still loads it with its gate capacitance and the frequency moves with the pair count. A pMOS current source feeds the coil's centre tap `ct` from vdd, so the tank's common mode sits at one Vgs of the unit device (0.67 to 0.89 V, depending on corner and pair count).

The tail is mirrored from the 20 uA into `ib_vco`: an nMOS diode, a 5:1 nMOS mirror into a pMOS diode, and a 25:1 pMOS tail (2.5 mA). The tail's gate is filtered by 50 kohm and 10 pF (time constant 0.5 us), which charges as soon as the bias runs. `vco_en` switches a wide pMOS between the tail and `ct` and never touches the filter.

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

## Mask range

We set `K_MIN` = 14 and `K_MAX` = 16. Peaks at fast_cold fall as pairs are added, because the common mode follows the Vgs at the current per device, so the fast_cold peak limit bounds the smallest count, not the largest. At 14 pairs and 2.5 mA the worst device sees 1.39 V. The loop gain at slow_hot grows with the pair count but stays below 2.5 for every mask (see `vco_core-loop-gain.md`).

The frequency drops about 60 MHz (one band step) from 14 to 16 pairs at tt, and about 116 MHz from 10 to 14.

## Results

All figures are schematic figures from the decks named, with 15 fF of divider load per tank node and 10 pairs unless stated.

`benches/vco_core.sp`, frequency in GHz at vtune 0.3 / 0.6 / 0.9 V:

| Code | tt | slow_hot | fast_cold |
|---|---|---|---|
| 0 | 6.842 / 6.931 / 6.992 | 6.694 / 6.786 / 6.826 | 6.987 / 7.074 / 7.153 |
| 7 | 6.336 / 6.413 / 6.457 | 6.161 / 6.243 / 6.266 | 6.507 / 6.581 / 6.643 |
| 8 | 6.276 / 6.352 / 6.394 | 6.099 / 6.180 / 6.201 | 6.448 / 6.522 / 6.582 |
| 15 | 5.879 / 5.947 / 5.977 | 5.685 / 5.758 / 5.770 | 6.067 / 6.131 / 6.180 |

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| kvco_b7_mhz_v (0.3 to 0.9 V) | 201 | 175 | 228 |
| kvco_b8_mhz_v | 196 | 171 | 223 |
| amp_v (differential peak, code 7, 0.6 V) | 1.04 | 0.81 | 1.19 |
| i_ma (core supply) | 2.60 | 2.42 | 2.76 |

`benches/vco_core_table.sp`, tt, frequency in GHz at vtune 0.3 / 0.6 / 0.9 V:

| Code | 10 pairs | 14 pairs | 16 pairs |
|---|---|---|---|
| 6 | 6.396 / 6.474 / 6.520 | 6.278 / 6.355 / 6.397 | 6.217 / 6.293 / 6.334 |
| 7 | 6.336 / 6.413 / 6.457 | 6.221 / 6.297 / 6.338 | 6.162 / 6.237 / 6.276 |
| 8 | 6.276 / 6.352 / 6.394 | 6.165 / 6.239 / 6.278 | 6.107 / 6.181 / 6.218 |
| 9 | 6.219 / 6.294 / 6.334 | 6.111 / 6.184 / 6.222 | 6.055 / 6.127 / 6.163 |

`benches/vco_core_start.sp`, slow_hot, 14 pairs, code 7, vtune 0.6 V: loop gain 1.85 (small-signal, from the admittance of the oscillator and of a passive copy at the same `ct`), differential Rp 615 ohm, 4.1 ns from a 1 mV kick to 90% of the final amplitude (0.82 V).

`benches/vco_core_peaks.sp`, fast_cold, 14 and 16 pairs, codes 0 and 15, vtune 0.3 and 0.9 V, peak across any terminal pair:

| Device class | Peak (V) |
|---|---|
| cross pair | 1.26 |
| drain switch, enabled | 1.27 |
| drain switch, disabled pair | 1.39 |
| bank switch | 1.29 |
| varactor | 1.33 |
| tail and enable switch | 0.75 |

## Presets for the loop

The tail filter (`pgate`) and the varactor gate bias (`vgate`) have time constants of 0.5 us. Both are charged from the supply and the bias, not from `vco_en`, so an operating point sets them. A run that skips the operating point must preset them.

| Node | tt value | Note |
|---|---|---|
| tank_p, tank_n | ct +25 mV and ct -25 mV | kick for a quick start |
| ct | 0.77 (10 pairs), lower with more pairs | tank common mode |
| XCORE.pgate | about 0.58 | tail gate filter |
| XCORE.vgate | 0.65 vdd | varactor gate bias |

## Open items

- Loop gain at slow_hot is 1.85 to 1.95 over the mask range, short of 2.5.
- The fast_cold peak margin (1.39 V) holds for 20 uA into `ib_vco`. A bias current 20% high at fast_cold would put the disabled switch near 1.5 V.
- Band coverage at both mask ends was not run at slow_hot and fast_cold. It was estimated from the 10-pair runs and the tt shift with the pair count.
