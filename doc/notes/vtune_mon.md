# vtune_mon

The monitor holds four continuous-time comparators on the loop filter's `vtune` node. Two give the loss-of-lock window against `vref_lo` and `vref_hi` (0.25·vdd and 0.75·vdd), and two give the narrower start-up accept window against `vacc_lo` and `vacc_hi` ((0.5 ∓ a)·vdd, with a = 0.15 now). Each output is asserted while vtune is outside its threshold. All four are schematic designs in `cells/vtune_mon.sp`, not yet drawn.

## Design

The low-side comparators (`vt_lo`, `va_lo`) are equal, and so are the high-side ones (`vt_hi`, `va_hi`). Each has three parts:

- A differential pair with a current-mirror load. The low side uses a pMOS pair, because an nMOS pair cannot work with its inputs at 0.3 to 0.45 V. Its wells are tied to the common source to gain headroom. The high side uses an nMOS pair.
- A common-source second stage with a current-source load, followed by minimum inverters to the output pin.
- Hysteresis by a switched mirror ratio. The mirror is built from one unit finger (0.2/0.5 µm). Its output side has one unit fewer than the diode, and a switch adds two more units while the output is asserted. The ratio therefore steps from 0.96 to 1.04 (0.955 to 1.045 on the high side), which moves the trip point by about ±5 mV. The switch is driven by its own inverter, so the load on the output pin stays outside the loop.

The vtune device always drains into the mirror diode. Near the trip that node moves by a few millivolts, so the Miller capacitance and the kickback seen by vtune stay small, and the gates of the four input devices are the only devices on it. Each reference sees one gate.

The 20 µA from the bias block is sunk into a 4/2 µm nMOS diode. It is mirrored directly into the high-side tails (20 µA each) and second stages (2.5 µA each). A 5 µA leg feeds a pMOS reference (`pbias`) for the low-side tails and second stages. When vtune is far above a low-side threshold, that pair takes its whole tail through one device and the tail source leaves saturation. That only lowers the supply current and does not affect the decision.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `vtune` | input | loop filter node, four gates |
| `ib_mon` | input | 20 µA from the bias block, sunk by a diode |
| `vref_lo`, `vref_hi` | input | loss-of-lock thresholds, one gate each |
| `vacc_lo`, `vacc_hi` | input | accept thresholds, one gate each |
| `vt_lo` | output | 1 while vtune < `vref_lo`, CMOS |
| `vt_hi` | output | 1 while vtune > `vref_hi`, CMOS |
| `va_lo` | output | 1 while vtune < `vacc_lo`, CMOS |
| `va_hi` | output | 1 while vtune > `vacc_hi`, CMOS |

## Testbench

`benches/vtune_mon.sp` feeds the cell from `cells/bias.sp` (bias current and all four references, with the other bias outputs loaded) and drives vtune through 1 kΩ. The ramp runs from 0.1 V to 1.1 V and back. It crosses 30 mV either side of each threshold at `slope` (10 mV/µs by default) and moves at 1 mV/ns between thresholds. Each output drives 5 fF. The deck prints the trip points, their shares of vdd, the hysteresis, the offset of each trip centre from the reference as the comparator sees it, the output levels, the charge drawn from vtune and from the references across each output edge, the power (the monitor's supply plus its 20 µA bias current) and the input capacitance. Every output must switch exactly once each way. The input capacitance is the largest of 16 AC points at 1 MHz over the range, for all four inputs together.

The accept share in the deck's `accept` parameter must match the bias cell's. A run at `slope=5e5` (0.5 mV/ns) gives the dynamic figures.

## Results

Schematic figures from `benches/vtune_mon.sp` at the default slope, each at its corner's own models, supply and temperature.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| `trip_lo_share` | 0.2504 | 0.2489 | 0.2519 |
| `trip_alo_share` | 0.3506 | 0.3492 | 0.3520 |
| `trip_ahi_share` | 0.6500 | 0.6504 | 0.6494 |
| `trip_hi_share` | 0.7501 | 0.7508 | 0.7495 |
| `hyst_lo_mv` | 10.3 | 11.2 | 9.6 |
| `hyst_alo_mv` | 10.1 | 10.7 | 9.5 |
| `hyst_ahi_mv` | 9.8 | 11.3 | 8.6 |
| `hyst_hi_mv` | 9.9 | 11.7 | 8.8 |
| `offset_lo_mv` | 0.6 | −1.3 | 2.5 |
| `offset_alo_mv` | 0.8 | −0.7 | 2.5 |
| `offset_ahi_mv` | 0.1 | 1.0 | −1.0 |
| `offset_hi_mv` | 0.3 | 1.6 | −1.0 |
| `cin_ff` (four inputs) | 19.9 | 20.1 | 20.2 |
| `p_mw` | 0.088 | 0.072 | 0.111 |
| `kick_tune_fc` | 0.027 | 0.023 | 0.025 |
| `kick_ref_fc` | 0.14 | 0.14 | 0.12 |
| `ib_mon_v` | 0.462 | 0.490 | 0.432 |

The trip points at tt are 0.3057/0.2954 V (`vt_lo`), 0.4257/0.4156 V (`va_lo`), 0.7848/0.7751 V (`va_hi`) and 0.9051/0.8951 V (`vt_hi`), rising and falling vtune. The outputs reach both rails within 2 µV at every corner. The kickback into vtune is at most 0.03 fC, about 0.14 mV on the 0.2 pF that the filter plans for vtune.

At 0.5 mV/ns the hysteresis reads 13.0 to 15.0 mV at fast_cold, 16.0 to 17.0 mV at tt and 18.0 mV at slow_hot, because each trip is 5 to 7 ns late (see the note on the ramp lag). The static figures above are the hysteresis, and the loop reads the comparators 2 µs after `hold` falls.

## Crossings

The same deck with the bias cell at the process and temperature crossings, the passives of the models' corner unless stated.

| Models, temperature, supply, passives | trip shares (lo, alo, ahi, hi) | hysteresis, mV | largest offset, mV | `cin_ff` |
|---|---|---|---|---|
| ss, 105 °C, 1.14 V, bcs | 0.2487, 0.3494, 0.6498, 0.7504 | 11.3 to 12.6 | 1.5 | 19.8 |
| ff, −40 °C, 1.26 V, wcs | 0.2520, 0.3520, 0.6496, 0.7496 | 8.1 to 8.9 | 2.4 | 20.5 |
| ff, 105 °C, 1.14 V | 0.2534, 0.3536, 0.6482, 0.7480 | 11.8 to 12.2 | 4.1 | 20.9 |
| ss, −40 °C, 1.26 V | 0.2488, 0.3489, 0.6511, 0.7513 | 8.2 to 8.5 | 1.7 | 19.2 |

Every output switches exactly once each way at these points too.

## Presets for a loop testbench

Inside the accept window all four outputs are 0, and the internal nodes settle as follows:

| Node | Level |
|---|---|
| `d_lo`, `f_lo`, `d_alo`, `f_alo` | 0 |
| `e_lo`, `e_alo` | vdd |
| `d_hi`, `f_hi`, `d_ahi`, `f_ahi` | vdd |
| `e_hi`, `e_ahi` | 0 |

The other internal nodes are analog and need no preset.

## Not covered

- No mismatch run. The input pairs are small (1 and 0.5 µm²) to keep the input capacitance low, so their offset will be several millivolts and can exceed the hysteresis.
- The hysteresis spreads from 8.6 to 11.7 mV over the corners, and from 8.1 to 12.6 mV with the crossings, because the input pairs' gm/Id follows temperature.
- `cin_ff` is 20.9 fF for all four inputs at ff, 105 °C, 1.14 V, so each input is near 5 fF.
- The deck does not record node peaks, so the 1.45 V device limit at fast_cold rests on the supply of 1.26 V and on the first cell's runs, which kept every node between the rails.
- No noise analysis, and no layout or extraction.
