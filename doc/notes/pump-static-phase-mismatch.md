# pump: static phase error spread under mismatch at slow_hot

Sign-off's ten samples at slow_hot held ±30 ps, but a longer draw did not. With the divider's own feedback
edge in place (note "pump: static phase error with the divider's own feedback edge"), design runs of the pump
bench at slow_hot, one lock point at 0.5·vdd, gave a spread of 14.4 ps (one sigma) over seeds 11 to 34, and
seed 43 gave −32.6 ps (`python3 benches/pump.py --corner slow_hot --seed N --points 0.5`,
`build/run/i37/base_N`, schematic detector and pump, extracted core). The seeds of these design runs switch
the header's MOS sections to their mismatch sections and do not draw sign-off's samples.

## Cause

Two parts, about equal at first:

- **The detector's own spread.** Its devices were sized for speed, most at 0.3 to 1.5 µm by 0.13 µm. Under
  the kit's mismatch the times at which `up` and `dn` rise and fall moved apart by 12 ps (one sigma) at
  slow_hot, from a deck of the detector and pump alone with `out` held at 0.5·vdd and ideal inputs (24
  seeds, exploration in `build/run/i37/mc`). The slow nodes of the TSPC flip-flops (`xup` under the RC reset
  ramp, `qbup` through its two-stack) turned the most threshold mismatch into time. The input buffers added
  little while they drove the small flip-flops.
- **The pump's current ratio.** The replica sets the UP source against the DN source, so the static error
  takes the ratio of the 15-finger sources to the replica's fingers. With two replica fingers and the UP
  source at L = 0.5 µm, the main UP current against the main DN current spread 1.21% (one sigma) over 45
  seeds at slow_hot, from operating points of the pump bench's own decks (`build/run/i37/opv_base_N`).
  Over the 390 ps reset pulse that is about 4.8 ps. Seed 43 carries +1.5%, and a 20 ps late release of `up`
  from the reset (13 ps with the wider detector), and both push the error the same way.

## Attempts

- **Detector widths four times, then eight** (exploration deck): the detector's part fell from 11.7 to 6.0
  and 5.0 ps, and not much further at sixteen times, because the kit also varies length by 2 nm and width by
  4 nm per device, which wider devices do not average away. Longer channels (0.2 µm) in the flip-flops and
  buffers did not help either.
- **A buffered reset** (two inverters after the RC): the release skew fell from 5.3 to 4.1 ps, but the
  whole spread stayed at 7.0 to 7.3 ps. Not kept.
- **Every detector device four times wider, the flip-flops eight**: at slow_hot seed 43 still gave
  −30.5 ps, the nominal error moved from −1.5 to −9.5 ps, and the other 44 seeds gave −24.5 to +5.4 ps
  (`build/run/i37/o25_N`). The larger input buffers slow `fb` at the pins from 33 to 37 ps, and the input
  buffers delay the slower edge more.
- **Output inverters four times too**: the sharper `up` and `dn` edges moved the nominal error by a further
  −5 ps, and seed 43 gave −33.5 ps. The output inverters were kept at their old size.
- **The divider's last two buffer stages 1.5 and 2 times wider**: `fb` rose in 35.8 ps instead of 37.1 ps,
  and the error moved by +2.1 ps. Not kept.

## Fix

- **Detector**: each side's devices four times their speed-sized widths and the flip-flops eight times, the
  output inverters as before, and the reset resistor shortened from 7 to 4 µm for the larger reset gates.
- **Pump**: the replica has four fingers of each source and switch (80 µA), and the UP source and its
  replica run at L = 1 µm with the same width. The UP against DN ratio now spreads 0.71% (one sigma) over
  the same 45 seeds (`build/run/i37/opv_ab2_N`). The replica's step settles with 0.48 mV of ringing at
  slow_hot, and UP falls to half its current at `out` = 1.106 V there (`benches/cp.sp`,
  `build/run/i37/cpd_ab2_slow_hot`).
- **Centre**: the UP pulse now charges a little more per picosecond than the DN pulse, which moved the
  nominal error to −9.8 ps at slow_hot. The `up` output inverter's pMOS (2 to 1.6 µm) and the `upb`
  inverter's nMOS (1 to 0.8 µm) make `up` rise and `upb` fall later together, so the UP pulse is shorter
  while `up` and `upb` stay aligned. With 1.4 and 0.7 µm the error moved by +19.3, +13.2 and
  +9.4 ps at slow_hot, tt and fast_cold (`build/run/i37/skew_CORNER`), so the smaller step was taken.

## Result

Design runs of this change (schematic detector and pump, extracted core):

- **Nominal**, worst of the three lock points: +6.11 ps at tt, +3.54 ps at slow_hot and +8.97 ps at
  fast_cold (`make pump`, `build/run/i37/fin_nom_CORNER`), against +4.03, −1.47 and +8.16 ps before.
- **Seeds 1 to 45 at slow_hot, 0.5·vdd**: −17.10 to +12.70 ps, a mean of +1.86 ps and a spread of 6.69 ps
  (one sigma), against 13.9 ps and −32.6 to +25.1 ps over seeds 11 to 45 before (`build/run/i37/fin_N`).
  Seed 43 gives −17.10 ps.
- **Detector** (`benches/pfd.sp`): reset pulse 290, 379 and 226 ps at tt, slow_hot and fast_cold, the late
  input's 218 ps at fast_cold, skew 2.0 to 4.5 ps by design, 0.24 mW at tt.
- **Pump and loop at slow_hot** (blocks bench, `build/run/i37/fin_blocks_slow_hot`): 226.0 µA up and
  228.2 µA down per unit of phase error, a bandwidth of 3.08 to 4.30 MHz with at least 55.8° of margin,
  and an in-band noise of −102.1 dBc/Hz, against −98.4 before, because the longer UP source has less
  flicker.
- **Pump alone** (`benches/cp.sp`): 0.61 mW at tt, worst systematic mismatch 0.27, 0.84 and 0.20%.

Not run: sign-off's own samples, which CI runs, the blocks bench at tt and fast_cold with the final pump,
the loop bench, and the crossings.


## Sign-off row

`signoff/pll.toml` now judges `static_phase_long_draw`: the pump bench at 0.5·vdd alone (bench `pump_mid`)
over 45 of sign-off's own mismatch samples at slow_hot, each within ±30 ps. It costs about 45 runs of
140 s of CPU.
