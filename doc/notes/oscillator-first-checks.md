# Oscillator first checks and the mask range

This note records the first core, before its rework. The decks it names are now folded into `benches/vco_core.sp`, and `make osc-check` runs that deck; the current figures are in the core's main note.

`make osc-check` runs the two first checks of the oscillator core: the peak terminal voltages of every core
device at fast_cold (`benches/vco_core_peaks.sp`) and a start-up run from a 1 mV kick at slow_hot
(`benches/vco_core_start.sp`). All figures are schematic, from those decks.

## Peaks at fast_cold

With 14 and with 16 pairs, band codes 0 and 15, vtune 0.3 and 0.9 V:

| Device class | Peak |
|---|---|
| Cross pair | 1.26 V |
| Drain switch, pair on | 1.27 V |
| Drain switch of a disabled pair | 1.39 V |
| Bank switch | 1.29 V |
| Varactor | 1.33 V |
| Tail and its switches | 1.19 V |

The largest is 1.39 V, under the design target of 1.45 V (the kit's models give 1.6 V).

The plan expected the peaks to limit the largest pair count. In this topology they limit the smallest: the tank's
common mode sits at one Vgs of the unit device at its share of the tail current, so fewer pairs give a higher
common mode, and the amplitude is current-limited. With 12 or 13 pairs the disabled switch reached 1.56 to
1.59 V at a 3 mA tail, so the tail was cut to 2.5 mA and the smallest count raised.

## Start-up at slow_hot

With 14 pairs the small-signal loop gain is 1.85, taken from the tank admittance of the running core against a
passive copy held at the same centre-tap voltage. The core starts in 4.1 ns from a 1 mV kick to 90% of its
amplitude. The tail gate filter charges from bias start, and the tail current reaches 90% 1.3 ns after
`vco_en` (`benches/vco_core_enable.sp`, tt).

## K_MIN and K_MAX

We set `K_MIN = 14` and `K_MAX = 16`. The loop bench runs with 15 pairs (`m0` to `m14`).

The loop gain of 2.5 at slow_hot is not met by any pair count: a scan gave 1.97 at 16 pairs and 2.5 mA, and
2.14 at 3 mA, where the fast_cold peaks no longer hold. The near-minimum unit (W = 1.5 um, L = 0.13 um) has
a gm of only 0.5 to 0.65 mS at its share of the current, against a tank of about 620 ohm differential. The
shortfall stands in `signoff/pending` until the core, the coil or the current budget is changed. A range of
three pair counts also leaves the genetic search few masks to choose from, which the same change must widen.
