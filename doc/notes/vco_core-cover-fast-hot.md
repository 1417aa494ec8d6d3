# vco_core: band cover at fast, hot and high supply

At ff, 1.26 V and 105 °C with rppd and MIM wcs and coil Q 10, the bands of the drawn core do not reach
6.55 GHz. The same corner at 1.14 V covers, as does ff, 1.26 V, 105 °C with typical or bcs passives. We
made the case a design run of the core bench, traced it to the level on the mask pins, and tried one rail
for that level on a copy of the extracted netlist. All figures are design runs of the extracted core with
mask 0x03FF, the bias cell's own current, the coil model and the divider's input load.

## The case

`benches/corner.py` gained the crossing `fast_hot_high` (ff, 1.26 V, 105 °C, res and cap wcs, hbt bcs,
coil Q 10). `python3 benches/cover.py --corner fast_hot_high --run build/run/core/fast_hot_high` gives:

- `cover_mhz` −47.4: band 0 at 0.9 V runs at 6.5026 GHz, 47.4 MHz short of 6.55 GHz, while band 15 at
  0.3 V runs at 5.6262 GHz, 623.8 MHz below 6.25 GHz.
- Drift of band 1 (nearest 6.4 GHz at vmid) from −40 to 105 °C at this corner's process and supply: −91.4,
  −97.5 and −112.0 MHz at 0.3, 0.6 and 0.9 V.
- Pushing of band 1: 777 MHz/V.

The first run stopped at the bench's own settling check: every drift and pushing run at this corner still
fell by 1.4 to 1.8 MHz between the two halves of its 3 to 6 ns window. A 16 ns run of the same deck
(`build/run/core32/settle`) showed the frequency settling with about 2.7 ns, 0.39 MHz between the halves
of 7 to 10 ns. The bench now runs drift and pushing for 10 ns and counts from 7 ns, and
`tests/test_cover.py` checks that window against a run settling with 2.7 ns. The drift and pushing
figures of the other corners were taken with the old window and move slightly on a rerun.

## Cause

A fixed code falls with temperature and with the supply. The mask pins sit at vdd and gate the drain
switches, which act as cascodes, so their level sets the clip of each pair and pulls the code down by
about 1 GHz/V. MIM wcs lowers the bands further.

## An ideal level on the mask pins

We drove the ten enabled mask pins from an ideal level in a copy of the bench's tuning deck
(`build/run/core32/level.py`), band 0, at the failing case (`build/run/core32/fast_hot_high`):

| Level | 1.26 V | 1.20 V | 1.15 V | 1.10 V | 1.05 V | 1.00 V |
|---|---|---|---|---|---|---|
| Band 0 at 0.9 V | 6.5026 | 6.5634 | 6.6153 | 6.6678 | 6.7207 | 6.7735 GHz |

At 0.945 V, 6.5127 GHz at 1.26 V and 6.6786 GHz at 1.10 V. Band 0 reaches 6.57 GHz at 0.9 V with the pins
at or below 1.19 V.

At ss, 1.14 V, −40 °C, band 0 at 0.855 V (0.75·vdd) moves as follows:

| Level | 1.19 V | 1.16 V | 1.14 V | 1.12 V | 1.10 V | 1.05 V | 1.00 V |
|---|---|---|---|---|---|---|---|
| Passives wcs, Q 10 (`build/run/core32/slow_hot`) | | | 7.0092 | 7.0313 | 7.0532 | 7.1068 | 7.1576 GHz |
| Passives bcs, Q 10 (`build/run/core32/slow_cold`) | 7.0315 | 7.0627 | 7.0835 | 7.1042 | 7.1248 | 7.1756 GHz |

The 7.009 GHz on the pending list (`feedback_chain_margin`) is the wcs row. A change that raised band 0 there
by more than a tenth of the chain's miss (about 26 MHz) would worsen that miss, so the pins must stay at or
above about 1.12 V there. A fixed 1.19 V level mends the failing case and, held
below the supply, leaves the slow corner at vdd, but it does nothing for the drift at tt. A level that
falls with temperature and with a faster process serves all three.

## The attempt: a diode stack rail

On a copy of the extracted netlist (`build/run/core32/vco_core_rail.spice`, written by
`build/run/core32/rail_netlist.py`) we moved the gates of the 32 drain switches from the mask pins to a
node of their own per pair, driven by an inverter (0.6/0.13 µm devices) from a rail with each pair's
existing `en_b` as input. The rail is a stack of two diode-connected sg13_lv_nmos (1/0.13 µm), fed by a
3/0.3 µm pMOS leg off the tail mirror's pMOS diode (about 14 µA) and held by a 2 pF cap_cmim. The added
devices are in schematic form. The clamp inverters stay on the mask pins.

The stack alone (`build/run/core32/stack`, ideal 20 µA into the mirror) gives the rail:

| Corner | −40 °C | 32.5 °C | 105 °C |
|---|---|---|---|
| tt, 1.20 V | 1.157 V | 1.124 V | 1.080 V |
| ss, 1.14 V | 1.130 V | 1.116 V | 1.092 V |
| ff, 1.26 V | 1.138 V | 1.078 V | 1.010 V |

With the rail in the core:

- Failing case (`build/run/core32/fast_hot_high`): band 0 at 6.7781 GHz at 0.9 V and 6.7893 GHz at
  0.945 V, band 15 at 5.8152 GHz at 0.3 V, so the cover would be 228.1 MHz.
- ss, 1.14 V, −40 °C, band 0 at 0.855 V: 7.0214 GHz with wcs passives (+12.2 MHz,
  `build/run/core32/slow_hot`) and 7.0937 GHz with bcs passives (+10.2 MHz, `build/run/core32/slow_cold`).
  Both stay under about 26 MHz.
- tt, core bench (`build/run/core32/rail_tt`): cover 267.5 MHz, band 7 nearest 6.4 GHz, drift −4.3, −6.6 and
  −15.4 MHz at 0.3, 0.6 and 0.9 V, pushing 535 MHz/V.

The rail holds the drift to 15.4 MHz at tt, against 87.2 MHz at band 6 on the present core (drift study, 3 to 6 ns window), and takes the mask
pins out of the pushing, but 535 MHz/V is still five times the 100 MHz/V limit. The rest comes from the
varactors' taps and `ib_vco`, as the drift study found.

## Conclusion

The failing case is mended at its cause by a gate rail for the drain switches that falls with
temperature and sits lower at the fast corner. One two-diode stack does this on a copy of the extracted
netlist without raising the slow cold band 0 by more than 12.2 MHz, and it also brings the tt drift within
20 MHz. We did not check the rail at the other corners' drift, the start-up loop gain at slow_hot, the
peaks at fast_cold, the phase noise, or its current and area, and the pushing still misses. The core cell
and its layout are unchanged, so the case stays open.
