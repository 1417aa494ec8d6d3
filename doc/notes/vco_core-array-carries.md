# vco_core: the array carries the oscillator

The first drawn core took three quarters of its cross-coupled W/L from a fixed 40/0.15 µm pair, so the
selected units carried under a fifth of the oscillator's noise and a mask could gain little. The redesign
drops the fixed pair. The units alone give the start-up gain, so they grew from 1.5/0.13 µm to
5.4/0.13 µm, and ten of the sixteen are enabled instead of eight.

## What bounds the unit

Two limits pull against each other. The start-up loop gain is smallest at slow_hot in band 15, where the
bias cell gives its least current and the tank its lowest Q and frequency. The tank's differential peak,
which the cross devices see from gate to drain, is largest at fast_cold in band 0 at vtune 0.9 V, where the
current is 1.37 times that at slow_hot and the tank resistance about 1.5 times. The coil's inductance moves
both together, so only the units' gm per unit of current and the count of enabled units change their
ratio. Every disabled unit still loads the tank with its full gate capacitance, because its gate sits at the
tank's common mode and its source at vss.

We ran the core's own deck (`benches/vco_core.sp`) on extractions of the redrawn layout with each size, in
`build/run/cd` (design runs of this change, extracted core):

| Units | Switches | Enabled | Tail fingers | Coil | Loop gain, slow_hot, band 15, 0.3 V | Peak, fast_cold, band 0, 0.9 V | Run |
|---|---|---|---|---|---|---|---|
| 4.5/0.13 µm | 8 µm | 8 | 244 | 1.64 nH | 2.17 | 1.41 V | `r_b2_*` |
| 6/0.13 µm | 8 µm | 8 | 260 | 1.47 nH | 2.20 | 1.31 V | `r_c2_*` |
| 8/0.13 µm | 10 µm | 8 | 260 | 1.32 nH | 2.03 | 1.32 V (tank 1.17 V) | `r_c3_*` |
| 6/0.13 µm | 8 µm | 10 | 308 | 1.44 nH | 2.58 | 1.35 V | `r_k2_*` |
| 5.4/0.13 µm | 7.2 µm | 10 | 300 | 1.53 nH | 2.55 (2.57 at vmid) | 1.41 V | `r_k4_*` |

Wider units raise the gain per peak, but their capacitance forces a smaller coil for the band, which takes
the gain back. Ten enabled units give about 12% more gm from the same current with no more capacitance. The
architecture allows up to twelve for start-up margin. The last row is the core as built, with a tail of 300
fingers (about 4.4 mA at tt) and a coil of 1.53 nH, inside the 1.5 to 2.0 nH that the plan allows.

## The drain switch

With 4 µm switches beside 4.5 µm units the oscillator-noise estimate at slow_hot gave a phase step per unit
of kick charge 3.7 times that of the same core with a small fixed pair, and the coil's white noise 15 dB
above its tt value (schematic with 130 fF on each tank node, `build/run/cd/n_F_slow_hot*`). Switches of 6 and
8 µm brought the step back to 0.66 and 0.88 of the fixed-pair core's. We did not trace the mechanism. The
switch is now 7.2 µm, 1.33 times the unit, close to the old core's ratio of 2.7 on a narrower unit.

## Range

The MIM spread alone moves band 15 by 5% between cap bcs and wcs at slow_hot, and band 0 by 1.7% at
fast_cold. The bank's caps grew by 44% in area (the unit cap is 20.8 fF) and the coil shrank to 1.53 nH. The
`core` bench on the extraction then gives 84.5 MHz at fast_cold with cap wcs and 97.8 MHz at slow_hot with cap
bcs (`build/run/cd/cov_k4_*`). The step near 6.4 GHz is now about 50 to 60 MHz.

## Kvco and the loop

Kvco at lock is proportional to the coil's inductance, so the smaller coil lowered it to 186 to 244 MHz/V at
tt, and the bandwidth at the smallest Kvco to 3.07 MHz against the 3 MHz limit (`build/run/blocks/tt`,
model). R1 went from 13.9 k to 15.3 k to restore margin. The pump's current and the filter's capacitors are
unchanged.
