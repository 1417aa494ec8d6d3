# vco_core

The core is an nMOS LC oscillator at 6.4 GHz, fed at the coil's centre tap `ct` by a pMOS current source. Sixteen unit pairs of cross-coupled sg13_lv_nmos (W = 1.5 um, L = 0.13 um) sit between the tank nodes and vss, each behind two nMOS drain switches driven by its enable `m0` to `m15`. A mask enables exactly `K_SEL` = 8 of them. Beside the array, a fixed nMOS cross pair (40/0.15 um a side) gives the start-up gm that the array cannot give at a fixed tail (see the loop-gain note). The fixed pair takes most of the tail current, so the array's pairs run at a lower current density and the tank's common mode sits near 0.6 V. The gates of every pair stay on the tank, and a disabled pair's inner drains are held at vss by two small nMOS, so a disabled pair only adds its capacitance.

The tail is mirrored from the 20 uA into `ib_vco`: an nMOS diode, a 5:1 nMOS mirror into a pMOS diode, and a 28:1 pMOS tail (2.8 mA at 20 uA). The tail's gate is filtered by 1 Mohm and 10 pF (corner near 16 kHz). An nMOS switch shorts the resistor while `vco_en` is low, so the gate settles with the bias cell and the filter is already charged when the core is enabled. `vco_en` switches a wide pMOS between the tail and `ct` and never touches the filter. While `vco_en` is low, a twin switch steers the tail current into a diode-connected nMOS, so the tail's drain does not move and its Cgd does not kick the filter (see the enable note), and the fixed pair's source switch is open. The core therefore draws the tail current whether enabled or not.

The band bank has four binary bits, each a cap_cmim, an nMOS switch and a second cap_cmim across the tank. The unit cap is 19.4 fF a side, and bits 1, 2 and 3 are 7%, 10% and 11% under their binary sizes, which evens the steps against the switches' off-state remainder. Each bit's two inner nodes are biased through 40 kohm from a small inverter that gives 0 V when the bit is on and `ct` when it is off. A higher code adds capacitance and lowers f.

The varactor has three slices a side. Each slice is a sg13_lv_pmos (L = 0.5 um) with its gate on `vtune` and its source, drain and well tied together and coupled to the tank by a cap_cmim. The wells are biased from taps at 0.45, 0.72 and 0.98 vdd of one rppd string of about 1 Mohm, through 15 kohm per slice. Each tap is held by 5 pF, and the top tap, which sits only 20 kohm below vdd, has a second RC of 500 kohm and 5 pF. The top slice has a small coupling cap, because a large well swing pulls a slice's C-V step down in vtune and no tap can sit above vdd. A higher vtune depletes the channels and raises f. The history of the varactor is in the varactor note.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply |
| tank_p, tank_n | inout | tank nodes, coil `p` and `n` |
| ct | inout | coil centre tap, fed by the tail |
| vtune | input | varactor control, 0.3 to 0.9 V, high = faster |
| b0 to b3 | input | band code, b3 the MSB, high code = lower frequency |
| m0 to m15 | input | pair enables, 1 = pair on, exactly `K_SEL` = 8 set |
| vco_en | input | opens the tail's output and the fixed pair's source |
| ib_vco | input | 20 uA from the bias cell into a diode-connected nMOS |

The coil (`cells/coil.sp`) is a pi model of a centre-tapped spiral: 0.9 nH a half (1.8 nH differential), a series resistance per half that sets Q to `coilq` at 6.4 GHz, and 25 fF of oxide to 50 ohm of substrate on each end and 20 fF on the centre tap. It is not a kit device and is never drawn.

## K_SEL

We set `K_SEL` = 8, the planned half of the array. With the fixed pair and the bias cell's own current, 8 pairs give a loop gain of 2.92 at slow_hot (code 7, 0.6 V) and a largest peak of 1.41 V at fast_cold over every code. Both margins are set by the fixed pair and the tail rather than by the pair count, so more pairs would only add capacitance, and the count stays at the planned value. The loop gain falls below 2.5 only at codes 14 and 15 (see below).

## Results

Every figure below is a schematic figure from `benches/vco_core.sp` with 8 pairs (`m0` to `m7`), the coil, the divider load and the bias cell's own current (`ib_vco` 20.0 uA at tt, 17.9 uA at slow_hot, 22.2 uA at fast_cold), unless another bench is named.

The tail filter's 1 Mohm with its bypass switch and the top tap's second RC were added after the band, Kvco, peak, pushing and gain tables, which used 50 kohm and no second RC. Neither carries DC current. Reruns with the final cell moved little: at tt (code 8, 0.6 V) the frequency by 0.4 MHz, the core current by 0.4% (2.949 against 2.961 mA) and the loop gain from 4.05 to 4.04, with the start-up time still 3.1 ns; at slow_hot (code 7, 0.6 V) the loop gain from 2.918 to 2.914 and the frequency by 1 MHz; at fast_cold (code 0, 0.9 V, the largest amplitude) the largest peak was 1.399 V. The noise estimates, the drift, the capacitance at vtune and the code 14 loop gain are from the final cell. The bias cell gave 22.4 uA at fast_cold in the last runs.

### Bands

Frequency in GHz at vtune 0.3 / 0.6 / 0.9 V (`table=1`):

| Code | tt | slow_hot | fast_cold |
|---|---|---|---|
| 0 | 6.842 / 6.932 / 7.022 | 6.867 / 6.963 / 7.043 | 6.814 / 6.896 / 6.987 |
| 1 | 6.765 / 6.852 / 6.939 | 6.781 / 6.874 / 6.952 | 6.746 / 6.825 / 6.914 |
| 2 | 6.694 / 6.779 / 6.863 | 6.702 / 6.792 / 6.867 | 6.682 / 6.760 / 6.846 |
| 3 | 6.622 / 6.704 / 6.786 | 6.622 / 6.709 / 6.782 | 6.618 / 6.694 / 6.777 |
| 4 | 6.558 / 6.637 / 6.717 | 6.550 / 6.634 / 6.705 | 6.559 / 6.633 / 6.715 |
| 5 | 6.490 / 6.567 / 6.645 | 6.476 / 6.557 / 6.626 | 6.498 / 6.571 / 6.650 |
| 6 | 6.427 / 6.502 / 6.578 | 6.406 / 6.485 / 6.552 | 6.441 / 6.512 / 6.589 |
| 7 | 6.364 / 6.437 / 6.510 | 6.336 / 6.412 / 6.477 | 6.384 / 6.453 / 6.528 |
| 8 | 6.302 / 6.373 / 6.444 | 6.269 / 6.342 / 6.405 | 6.327 / 6.395 / 6.468 |
| 9 | 6.242 / 6.311 / 6.380 | 6.202 / 6.274 / 6.335 | 6.273 / 6.339 / 6.410 |
| 10 | 6.186 / 6.253 / 6.321 | 6.142 / 6.211 / 6.270 | 6.222 / 6.287 / 6.356 |
| 11 | 6.129 / 6.195 / 6.261 | 6.080 / 6.146 / 6.204 | 6.170 / 6.233 / 6.301 |
| 12 | 6.078 / 6.142 / 6.206 | 6.024 / 6.089 / 6.145 | 6.123 / 6.185 / 6.251 |
| 13 | 6.024 / 6.086 / 6.149 | 5.965 / 6.028 / 6.083 | 6.073 / 6.134 / 6.198 |
| 14 | 5.974 / 6.034 / 6.096 | 5.910 / 5.971 / 6.025 | 6.027 / 6.087 / 6.149 |
| 15 | 5.922 / 5.982 / 6.041 | 5.854 / 5.913 / 5.966 | 5.980 / 6.038 / 6.100 |

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Lowest and highest frequency over all codes | 5.922 to 7.022 GHz | 5.854 to 7.043 GHz | 5.980 to 6.987 GHz |
| Codes that hold 6.4 GHz (vtune there) | 7 (0.45 V), 8 (0.71 V) | 7 (0.55 V), 8 (0.87 V) | 7 (0.37 V), 8 (0.62 V), 9 (0.86 V) |
| Step near 6.4 GHz (codes 6 to 9) | 62.1 to 65.9 MHz | 68.4 to 72.9 MHz | 56.1 to 59.4 MHz |
| Span over 0.3 to 0.9 V, codes 6 to 9 | 138.5 to 150.4 MHz | 132.8 to 145.3 MHz | 137.3 to 148.0 MHz |
| Smallest overlap of neighbours (codes 1 to 15) | 122% of a step | 95% of a step | 142% of a step |

The bands cover 6.25 to 6.55 GHz at every corner with wide margins, and every band near 6.4 GHz spans 2.2 steps at tt. The cap corners move the bands far less than the 10% MIM spread suggests, because the MOS capacitance of the ss and ff corners moves the other way and the varactor's coupling caps sit in series with it.

### Kvco

Kvco over 0.1 V steps of vtune (`kvco=1`), in MHz/V, for the codes that hold 6.4 GHz:

| Corner | Code | 0.3-0.4 | 0.4-0.5 | 0.5-0.6 | 0.6-0.7 | 0.7-0.8 | 0.8-0.9 | Min | Max |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 253 | 243 | 235 | 275 | 266 | 194 | 194 | 275 |
| tt | 8 | 249 | 236 | 226 | 266 | 260 | 189 | 189 | 266 |
| slow_hot | 7 | 267 | 244 | 249 | 285 | 238 | 136 | 136 | 285 |
| slow_hot | 8 | 261 | 238 | 239 | 277 | 230 | 132 | 132 | 277 |
| fast_cold | 7 | 235 | 236 | 223 | 236 | 272 | 238 | 223 | 272 |
| fast_cold | 8 | 231 | 232 | 217 | 228 | 264 | 234 | 217 | 264 |
| fast_cold | 9 | 226 | 226 | 213 | 221 | 257 | 228 | 213 | 257 |

From 0.3 to 0.8 V, Kvco stays within 217 to 285 MHz/V (250 ± 14%) at every corner. The last 0.1 V falls to 189 to 194 MHz/V at tt and to 132 to 136 MHz/V at slow_hot, which misses the ±15% target. The varactor note explains why: the taps are ratios of vdd and cannot sit above it.

The capacitance that vtune sees (varactor gates, AC at 1 MHz at the operating point, band 7, final cell):

| vtune | tt | slow_hot | fast_cold |
|---|---|---|---|
| 0.3 V | 383 fF | 363 fF | 404 fF |
| 0.6 V | 303 fF | 280 fF | 334 fF |
| 0.9 V | 161 fF | 154 fF | 214 fF |

### Start-up, peaks and mask

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Loop gain, code 7, vtune 0.6 V | 4.16 | 2.92 | 5.60 |
| Loop gain, code 0 and code 15, vtune 0.6 V | | 3.56 and 2.46 | |
| Differential tank resistance at resonance, code 7 | 727 ohm | 643 ohm | 796 ohm |
| Differential amplitude (peak), every code | 1.04 to 1.22 V | 0.83 to 1.06 V | 1.22 to 1.38 V |
| Tank common mode while running | 0.58 to 0.61 V | 0.57 to 0.59 V | 0.61 to 0.65 V |
| Start-up from `vco_en` to 90% of the amplitude | 3.1 ns (code 8, 0.6 V) | 5.6 ns (code 15, 0.3 V) | |

Loop gain at slow_hot in the low codes (`gain=1`, `freq=0`):

| Code | vtune 0.3 V | vtune 0.9 V | Tank resistance at 0.3 V |
|---|---|---|---|
| 11 | 2.63 | 2.69 | 576 ohm |
| 13 | 2.53 | 2.58 | 553 ohm |
| 14 | 2.48 | | |
| 15 | 2.44 | 2.48 | 531 ohm |

The loop gain meets 2.5 at slow_hot in codes 0 to 13 and in every code that can hold 6.4 GHz, and misses it by up to 2.5% at codes 14 and 15, where the bank's switches load the tank most. The binary search at slow_hot never reaches code 15, because 6.4 GHz lies in codes 7 and 8 there, but the figure stands as a miss (see the open items).

Peak voltage across any terminal pair at fast_cold, over all 16 codes at vtune 0.3, 0.6 and 0.9 V:

| Device class | Peak |
|---|---|
| Enabled pair (switches, cross devices, clamps, inverter) | 1.396 V |
| Disabled pair | 1.407 V |
| Fixed pair and its switch | 1.396 V |
| Bank switches and their inverters | 1.327 V |
| Varactor slices | 1.147 V |
| Tail, enable, dump and mirror devices | 1.331 V |

Every device stays at or below 1.41 V, under the 1.45 V design limit. At tt and slow_hot the largest is 1.28 V and 1.22 V.

With the mask moved to `m8` to `m15` (`first=8`, tt, code 8, 0.6 V), frequency, amplitude, common mode, loop gain and peaks were equal to those of `m0` to `m7` to the printed digits (6.3723 GHz, 1.1107 V, 0.5912 V, 4.05, 1.276 V). Without mismatch the mask moves nothing.

### Supply current and pushing

The core draws 2.96 mA at tt (3.55 mW at 1.2 V), 2.56 mA at slow_hot and 3.46 mA at fast_cold (code 8, 0.6 V), with the tail and the 0.1 mA mirror leg. The bias cell and the divider are on their own supplies in the testbench.

Pushing is −29.5 MHz/mA of core current at tt (code 8, 0.6 V, `push=1`: 2 uA more into `ib_vco` raised the core current from 2.96 to 3.22 mA and moved f from 6.3723 to 6.3648 GHz). A larger tail lowers the common mode, which adds junction and gate capacitance.

### Drift and the accept window

`make drift` (band 8, tt process, 1.2 V, −40 to 105 °C, final cell) gives 37.3, 40.8 and 49.2 MHz at vtune 0.3, 0.6 and 0.9 V, the frequency falling with temperature (see the drift note).

We set the accept window at vdd·(0.5 ∓ a) with a = 0.15, that is 0.42 to 0.78 V at 1.2 V and 0.40 to 0.74 V at 1.14 V. At slow_hot the largest step near 6.4 GHz is 72.9 MHz, and 1.1 times that is 80.2 MHz. The window at 1.14 V spans 85.8 MHz on the slow_hot code 7 curve, or 80.7 MHz once 20 mV of hysteresis and offset are taken off at 255 MHz/V, so a = 0.147 is the least that serves and 0.15 is chosen. At tt the same window spans 88.9 MHz (code 8) against a 63.7 MHz step.

The span rule fails. A band near 6.4 GHz spans 137 to 146 MHz over 0.3 to 0.9 V, while the window (86 to 89 MHz) plus twice the drift (98 MHz) needs about 187 MHz. The shortfall is about 45 MHz, and it comes from the varactor's threshold drift.

### Phase noise

Estimate from `benches/osc_noise.py` (ISF from charge kicks and `.noise` at the cycle's bias points, schematic, mask `0x00ff`), at 1 MHz from 6.4 GHz:

| Figure | tt (code 8) | slow_hot (code 7) | fast_cold (code 8) |
|---|---|---|---|
| Phase noise at 1 MHz | −108.4 dBc/Hz | −107.8 dBc/Hz | −109.7 dBc/Hz |
| Fixed pair | −114.1 | −113.7 | −115.2 |
| Tail, mirror and enable | −114.5 | −117.8 | −115.3 |
| Varactor network | −115.8 | −113.0 | −117.3 |
| Coil | −118.2 | −115.8 | −120.2 |
| Each array pair | −125.0 | −124.8 | −126.2 |

The worst corner is 0.2 dB short of the −108 dBc/Hz design target and inside the specification's −106, and tt misses the −112 dBc/Hz typical budget by 3.6 dB. The fixed pair, the tail and the varactor network lead, and eight array pairs together come to about −116 dBc/Hz.

With the first tail filter (50 kohm, no bypass) and the top tap on its 20 kohm string resistor alone, the slow_hot estimate was −102.9 dBc/Hz. The bias cell (−107.0), the tail and its mirror (−108.6) and the filter resistor itself (−110.2) all came in through pushing, and the string's top resistor added −115.6 on the top slice. The 1 Mohm filter with its bypass and the top tap's second RC took the estimate to −107.8 dBc/Hz with nothing else changed.

## Presets for the loop

The tail filter (`pgate`), the varactor taps (`vg0`, `vg1`, `vg2` and `vg2f`, time constants of 1 to 2.5 us) and the wells (`wp0` to `wp2`, `wn0` to `wn2`, which follow their taps through 15 kohm) are charged from the supply and the bias, not from `vco_en`, so an operating point sets them. A run that skips the operating point must preset them.

| Node (core instance `<core>`) | tt value |
|---|---|
| tank_p, tank_n | ct +25 mV and ct −25 mV, a kick for a quick start |
| ct | 0.67 V at the operating point, 0.59 V while running |
| `<core>.pgate` | equal to `<core>.pdiode` |
| `<core>.vg0`, `<core>.wp0`, `<core>.wn0` | 0.45 vdd |
| `<core>.vg1`, `<core>.wp1`, `<core>.wn1` | 0.72 vdd |
| `<core>.vg2`, `<core>.vg2f`, `<core>.wp2`, `<core>.wn2` | 0.98 vdd |

## Open items

- The drift of a fixed code (49.2 MHz) leaves the span rule about 45 MHz short, so a part calibrated at one temperature end can leave the accept window's margin at the other.
- Kvco falls to 136 MHz/V over the last 0.1 V at slow_hot and to 189 MHz/V at tt, outside 250 ± 15%.
- The loop gain at slow_hot is 2.48 at code 14 and 2.44 to 2.48 at code 15. A slightly wider fixed pair or tail would close it, at the cost of rerunning every table.
- Pushing is −29.5 MHz/mA, twice the first core's 15 MHz/mA, so the tail's noise counts more in the phase-noise budget.
- Phase noise at 1 MHz is −107.8 dBc/Hz at slow_hot and −108.4 at tt (estimates), short of the −108 and −112 targets.
- The fixed pair's noise (−113.7 dBc/Hz at slow_hot) exceeds that of the eight array pairs together (about −116), so the mask's share of the noise, and with it the selection gain, is smaller than with an array alone.

## Testbench

`benches/vco_core.sp` holds the core with its coil, the bias cell (`icp` at its default, its other outputs loaded by diode-connected nMOS) and the divide-by-2 (AC-coupled, its outputs loaded by 18 fF each). Codes, mask and vtune come through 1 kohm, `vco_en` through 100 ohm with a 40 ps edge. Its conditions are `.param` values: `band`, `vtune`, `pairs`, `first` (the first enabled pair), `table` (every code at 0.3, 0.6 and 0.9 V from `first_code` up), `kvco` (one band from 0.3 to 0.9 V in 0.1 V steps), `gain`, `startup`, `push`, and the transient's `tstop`, `tfrom` and `tstep`. A run overrides them by editing the `.param` lines of a copy, as `benches/drift.py` does.

Each frequency run is a trap transient with a 2.5 ps step (62 points a cycle at 6.4 GHz), kicked by a 10 ps charge pulse from the operating point. Frequency comes from interpolated rising zero crossings of the differential tank voltage over 15 cycles after `tfrom`, the amplitude from its extremes there. Every transient adds to the peak terminal-pair voltages of each device class: an enabled and a disabled pair (switches, cross devices, clamps and their inverter), the fixed pair and its switch, every bank switch and its bias inverter, every varactor slice, and the tail, enable, dump, mirror and filter bypass devices. The loop gain comes from two AC runs at the operating point: the running core, and the same tank with every pair and the tail off and `ct` held at the running common mode. The capacitance that vtune sees is taken by an AC run at 1 MHz at the operating point, so it is the non-oscillating value.

The table runs used `tstop` = 6 ns and `tfrom` = 2.6 ns, which read 1.7 MHz above a run to 8.6 ns in one check (tt, band 7). The first tt and slow_hot tables counted 20 cycles, which did not fit after `tfrom` below about 5.9 GHz, so their codes 10 to 15 were run again with 15 cycles (see the bench-cycles note).
