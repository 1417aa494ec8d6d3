# Bias: voltages and current off at the temperature ends and crossings

## First cell

The first cell met every figure at tt, slow_hot and fast_cold with their own supply and temperature, but not at other points of the range. Runs of the first `benches/bias.sp`:

| Models, temperature, supply | `i_cp_ua` | `vref_hi_v` |
|---|---|---|
| tt, −40 °C, 1.2 V | 22.61 | 1.014 |
| tt, 105 °C, 1.2 V | 16.40 | 0.752 |
| slow_hot models, −40 °C, 1.14 V | 22.97 | 1.095 |
| fast_cold models, 105 °C, 1.14 V | 14.93 | 0.614 |

The voltages were fixed multiples of Vgs of MN1. Scaled to `vref_hi`, this Vgs moves by about −1.8 mV/K and by about +138 mV (ss) and −122 mV (ff) against tt. The sign-off corners pair ss with 105 °C and ff with −40 °C, so the two effects cancel there and nowhere else. The current is Vgs/R and has the same fault, −25% at the fast and hot crossing.

## Voltages

The voltages now come from one rppd string across vdd, so each is a share of vdd set only by ratios of equal-width pieces. Over every crossing run (see the main bias note) each tap is within 0.2% of its share. `vmid` is the centre tap through a unity-gain buffer, whose offset is the largest part of that 0.2%.

## Current

We kept the Vgs/R core and added a PTAT loop (MN5, MN6, R2 in weak inversion). The output diode sums about two parts of the core's current and one part of the PTAT current, so their temperature slopes cancel. The shares were tuned with a short current-only run over eleven points (tt at three temperatures, the sign-off corners and the crossings with both passive corners):

| `ctatwidth`, `r2length` | tt | tt −40 °C | tt 105 °C | ff 105 °C wcs | ss −40 °C bcs |
|---|---|---|---|---|---|
| 3.6 µm, 45 µm | 25.0 | 23.3 | 27.0 | 23.9 | 26.5 |
| 4.08 µm, 90 µm | 21.2 | 20.9 | 21.4 | 18.2 | 24.5 |
| 3.85 µm, 100 µm | 19.6 | 19.3 | 19.8 | 16.9 | 22.6 |
| 3.95 µm, 100 µm (kept) | 20.0 | 19.8 | 20.2 | 17.2 | 23.2 |

The first pair gave too much PTAT current. The copy MSPT also carries about 30% more than MN5, because its drain sits 0.35 V higher and the devices are in weak inversion at L = 1 µm, so the shares were set by simulation rather than by the device ratios. The kept pair gives −14% to +16% over all the points, against −44% to +44% for Vgs/R alone at the passives-against-transistors points.
