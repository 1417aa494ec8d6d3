# vco_core: band cover at fast, hot and high supply

At ff, 1.26 V and 105 °C with rppd and MIM wcs and coil Q 10, the bands of the core as first drawn did not
reach 6.55 GHz. The same corner at 1.14 V covered, as did ff, 1.26 V, 105 °C with typical or bcs passives. We
made the case a design run of the core bench, traced it to the level on the mask pins, tried a rail for that
level on a copy of the extracted netlist, and then drew the rail into the core. All figures are runs of the
extracted core with mask 0x03FF, the bias cell's own current, the coil model and the divider's input load.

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

## First trial on a copy of the extraction

On a copy of the extracted netlist (`build/run/core32/vco_core_rail.spice`) the gates of the 32 drain
switches moved from the mask pins to a node per pair, driven by an inverter (0.6/0.13 µm) from a rail of two
diode-connected sg13_lv_nmos (1/0.13 µm) fed about 14 µA from the tail mirror and held by 2 pF. Band 0 at the
failing case rose to 6.7781 GHz at 0.9 V (cover +228.1 MHz), band 0 at ss, 1.14 V, −40 °C rose only 12.2 MHz,
and the tt drift fell to 15.4 MHz. That trial said nothing about the rail's noise.

## The rail as drawn

`cells/vco_core.sp` now gives each pair a driver (16/0.13 µm pMOS from the rail `vsw`, 0.6/0.13 µm nMOS to
vss, input `en_b`) whose output `g` takes the two switches' gates. The rail is a mirror of `ib_vco` (50 µA)
into the two-diode stack, filtered by 1 MΩ of rppd and 18.75 pF of MIM (8.5 kHz), with a pMOS that shorts the
resistor while `vco_en` is low, as on the tail's gate. `layout/vco_core.tcl` draws the driver beyond the tank
rails in each pair cell (the pair is 0.9 µm wider), and the rail as its own cell under the tail: 15 MIM units in
three rows, the resistor and the stack's column under them. The core grew from 308 by 193 µm to 314 by 223 µm.

The rail's DC level in the tuning deck (op, band 0, vtune 0.6 V, `build/run/i32/dbg`): 1.121 V at tt, 1.127 V
at ss, 1.14 V, −40 °C and 0.965 V at ff, 1.26 V, 105 °C, where 30 mV drops across the resistor from the
drivers' and switches' leakage.

Core bench of this change, `signoff sim signoff/vco_core.toml core` (`build/run/i32/so_core4`), extracted:

| Corner | Cover | Drift, band nearest 6.4 GHz | Pushing |
|---|---|---|---|
| tt | 271.4 MHz | 9.8 MHz (band 7) | 519 MHz/V |
| slow_hot | 306.4 MHz | 43.6 MHz (band 7) | 593 MHz/V |
| fast_cold | 244.8 MHz | 54.8 MHz (band 7) | 379 MHz/V |
| fast_cold with cap wcs | 173.2 MHz | 55.2 MHz (band 4) | 395 MHz/V |
| slow_hot with cap bcs | 70.6 MHz | 41.5 MHz (band 11) | 573 MHz/V |

The failing case (`python3 benches/cover.py --corner fast_hot_high`, `build/run/i32/core_fast_hot_high`):
band 0 at 0.9 V runs at 6.8002 GHz and band 15 at 0.3 V at 5.8285 GHz, a cover of +250.2 MHz. Band 0 at
0.855 V at ss, 1.14 V, −40 °C (`build/run/i32/lv`) is 7.0133 GHz with wcs passives and 7.0863 GHz with bcs,
4.1 and 2.8 MHz above the old core, because the leg runs out of headroom there and the rail sits at vdd.

The drift now meets 20 MHz at tt only. From −40 to 105 °C the stack falls about 45 mV at ss but about 150 mV
at ff, so ss is under-corrected and ff over-corrected. The pushing is a third lower, and the rest comes from the
varactors' taps and `ib_vco`, as the drift study found.

## Sizing the rail against its noise

The switches' gates tune the core. A helper measured, on the copy with the first sizes (`build/run/i32h`),
−817 MHz/V for the whole rail and −85 MHz/V for one pair's `g` at slow_hot. L(1 MHz) = (K·vn/fm)²/2 then
needs about 1 nV/√Hz at `vsw` and 3 nV/√Hz at each `g` to stay near −122 dBc/Hz together, against the
oscillator's −108.6. With 2 MΩ and 10 pF and 4 µm drivers the copy gave 1.44 nV/√Hz at `vsw` and 5.2 nV/√Hz at
`g` from the driver's own channel, −117.8 dBc/Hz together at slow_hot (calculation from .noise runs of the rail
network), which would have added 0.5 dB.

- **2 MΩ filter**: with the drawn 2 MΩ resistor every transient of the core bench stopped at "timestep too
  small" within 35 ps. `layout/merge_fingers.py` joins the folded resistor into one rppd and couples its ends
  by −60.8 fF, the exact lumping of the line; with the kit's rppd model that coupling stalled ngspice, while
  an ideal resistor with the same end capacitance ran. Half the coupling ran. A 0.2 pF MOS capacitor on the
  stack's node did not help. The filter is now 1 MΩ (−24.2 fF across) with 18.75 pF, near 1.1 nV/√Hz at 1 MHz.
- **Driver width**: the pMOS is 16 µm, which quarters the noise power at `g` against 4 µm.
- **Stack current**: at 14 µA the stack would need about 1.5 µs to charge the 18.75 pF, while `vco_en`
  rises 1 µs after `bias_en` (`T_BIAS`), and once the bypass opens the rest must come through 1 MΩ, with
  19 µs of time constant (calculation). The stack now runs at 50 µA and the charge takes about 0.4 µs (not
  run from bias start). With every device 3.6 times wider the rail sat 8 mV lower, the slow_hot lock point
  moved from 0.475 to 0.451 V, where the pump's pulse gain is 2% lower, and the blocks bench's bandwidth at
  the smallest Kvco fell to 2.995 MHz against 3 (design run). The diodes are 3.3 µm, which puts the rail back
  at 1.121 V at tt.
- **Rail mismatch**: in the clean-clone CI of e6815d6 the select bench stopped. Under the kit's mismatch
  seed 9 the core runs at 6.4311 GHz against 6.4154 GHz for seed 1, beyond the 11.2 MHz that keeps band 7
  the nearest. The stack's two 3.3/0.13 µm diodes set every pair's gate at about −0.8 GHz/V, so their
  threshold mismatch moves the whole core. Longer diodes would cut it; not done (pending
  `stretch_selection_gain`).
- **Pull-down length**: a 1 µm pull-down leaked 12.6 nA a pair at ff, 1.26 V, 105 °C (op with every pair
  enabled, then with the pull-downs removed), and the drop across the resistor reached 143 mV, which raised
  band 0 there to 6.9191 GHz. At 0.13 µm the pull-downs leak about 2 nA each.

On the drawn core the calculation was repeated (`build/run/i32m`, `.noise` of the extracted netlist at DC,
gains from settled runs with `vsw` or one `g` forced ±10 mV), with the stack's diodes at 3.6 µm; the 3.3 µm
diodes were not rerun, and the 1 MΩ resistor gives most of the noise at `vsw`:

| | slow_hot | tt | fast_cold |
|---|---|---|---|
| Gain of `vsw`, of one pair's `g` | −822, −83 MHz/V | −814, −82 MHz/V | −760, −76 MHz/V |
| Noise at `vsw`, at one `g`, 1 MHz | 1.09, 2.87 nV/√Hz | 1.10, 2.32 nV/√Hz | 1.21, 1.95 nV/√Hz |
| L(1 MHz) of the rail, of the ten drivers | −124.0, −126.1 dBc/Hz | −124.0, −128.5 dBc/Hz | −123.7, −131.6 dBc/Hz |
| Both together | −121.9 dBc/Hz | −122.7 dBc/Hz | −123.1 dBc/Hz |

The blocks bench's estimate of this change gives −108.86 dBc/Hz at slow_hot (band 8, design run
`build/run/blocks/slow_hot`), and with the rail's −121.9 added it is −108.65. The estimate does not carry the
rail's frequency gain: it applies the static gain of the varactors' controls and the centre tap only, so the
rail reaches it only as device noise at the tank (−146.3 dBc/Hz for the group "gate rail" it now names).
Below 1 MHz the rail's share rises, to about −81 dBc/Hz at 100 kHz open-loop. A type-II loop of 3 to 4 MHz
bandwidth takes frequency noise down by about (f/fc)⁴ there, some 60 dB (calculation; the loop model does
not carry the rail).
