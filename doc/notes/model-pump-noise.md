# model: the pump's noise as its sources are steered

The pump's two sources never turn off. At lock both are steered to `out` only while UP and DN overlap,
the PFD's reset pulse of 300 ps in each 5 ns period, and to `dump` for the rest. The model therefore takes
the output current noise as

S_out(f) = d·S_w + d²·(S(f) − S_w),    d = t_reset·f_ref = 0.06

where S(f) is the density with both sources on `out` and S_w its white floor. White noise is chopped by the
pulses and keeps d of its power. Noise much slower than the reference passes as its mean over the period,
d·i, so its power falls as d². `steered_density()` in `model/loop.py` does this, and `Loop.noise()` takes
the density as `pump` and the floor as `pump_floor`. A flat density is all floor, as before.

The model used to take `.noise` at 1 MHz, apply it flat from 10 kHz to 100 MHz and scale all of it by d.
Its default duty was 2·t_reset·f_ref, which counted the two sources twice, since the density is already
that of both. The blocks bench passed 0.06 itself, so its figures did not carry that error.

## The sweep

The blocks bench now runs `pump_noise`, the bias cell and pump with both sources on and `out` held at the
lock point, `.noise` from 10 kHz to 100 MHz at 20 points a decade with the default solver. The floor is
S_w of a fit of S_w + K/f over the top decade. A sweep that is missing, short of either end, not a number,
rising over its top decade, more than 15% above the fitted floor at 100 MHz or 10% below it anywhere
fails the run. The run costs 0.6 to 0.8 s of CPU.

| Pump noise, both sources on | tt | slow_hot | fast_cold |
|---|---|---|---|
| 10 kHz | 332 pA/√Hz | 305 pA/√Hz | 355 pA/√Hz |
| 100 kHz | 208 pA/√Hz | 189 pA/√Hz | 223 pA/√Hz |
| 1 MHz | 53.5 pA/√Hz | 42.2 pA/√Hz | 67.2 pA/√Hz |
| 100 MHz | 10.4 pA/√Hz | 10.3 pA/√Hz | 10.4 pA/√Hz |
| Fitted floor | 10.1 pA/√Hz | 10.1 pA/√Hz | 10.0 pA/√Hz |

Schematic pump and bias at each corner's lock point (`build/run/blocks_h/CORNER`). At 1 MHz the density
is still 28 times its floor, so most of what the old model scaled by d should have been scaled by d².

The summary of `.noise` by device (`build/run/blocks_h/proto_CORNER`, the same deck with a summary over
four short bands) shows where the excess comes from, alike at all three corners:

| Band | Largest parts of the output noise |
|---|---|
| 10 to 20 kHz | flicker of the replica UP pMOS `XMrup` 43%, thermal noise of `Xrpg` 41% |
| 100 to 200 kHz | `Xrpg` 64 to 68%, `Xrbn` 7%, `XMrup` flicker 7% |
| 1 to 2 MHz | `Xrpg` 51 to 53%, `Xrbn` 13 to 19% |
| 30 to 60 MHz | channel noise of `XMup` 59% and `XMdn` 20 to 22%, their induced gate noise 14 to 17% |

`Xrpg` and `Xrbn` are the 150 kΩ resistors of the mirror gates' RC filters. The filter keeps the replica
loop's noise off the main sources above 265 kHz, but below that corner the resistor's own 4kTR reaches the
gate undivided.

## Effect on the loop

Model figures at tt with the transistor inputs of `build/run/blocks_h/tt`. Before the change they come
from the run of the old bench, `build/run/blocks-tt.log`, and from the old formula with the same inputs
for the two points that log does not print.

| Figure | Before | After |
|---|---|---|
| Pump's part at 1 MHz | −101.8 dBc/Hz | −112.1 dBc/Hz |
| Pump's part at 100 kHz | −102.7 dBc/Hz | −103.0 dBc/Hz |
| Pump's part at 10 kHz | −102.8 dBc/Hz | −99.1 dBc/Hz |
| Total at 1 MHz | −101.6 dBc/Hz | −110.5 dBc/Hz |
| `jitter_ps`, worst band and Kvco | 0.820 ps | 0.280 ps |

The jitter falls to near the architecture's 0.3 ps because the pump's noise now falls through the loop's
bandwidth instead of staying at its 1 MHz level.

## In-band allowance not met

The total's highest point below the bandwidth is −98.7 dBc/Hz at tt, −98.6 at slow_hot and −98.9 at
fast_cold, all at 10 kHz, against the architecture's −103 dBc/Hz (`inband_dbc`, model, run folders
`build/run/blocks_h/CORNER`). The pump gives −99.1, −98.9 and −99.3 of it (`pump_inband_dbc`). The total
crosses −103 dBc/Hz near 100 kHz (−102.8 dBc/Hz at tt).

This is not fixed. The excess below 265 kHz is set by the gate filters' resistors and the replica's UP
pMOS, so the fix lies in the pump: a lower resistance with a larger capacitor for the same corner, source
degeneration that lowers the sources' gm for their current, or a larger replica pMOS. The jitter row is
met with a wide margin, because little of the band lies below 100 kHz.

The model takes t_reset as 300 ps at every corner, while the PFD's reset pulse spans 211 to 392 ps (pending
`pfd_reset_margin`). The excess scales with its square, so at 392 ps the pump's in-band part would rise by
about 2.3 dB.
