# vtune_mon

The monitor holds two continuous-time comparators on the loop filter's `vtune` node. `vt_lo` is asserted while vtune is below `vref_lo` (0.3 V) and `vt_hi` while it is above `vref_hi` (0.9 V). Both are schematic-level designs in `cells/vtune_mon.sp`, not yet drawn.

## Design

Each comparator has the same three parts:

- A differential pair with a current-mirror load. The low comparator uses a pMOS pair, because an nMOS pair cannot work with its inputs at 0.3 V. Its wells are tied to the common source to gain headroom. The high comparator uses an nMOS pair.
- A common-source second stage with a current-source load, followed by minimum inverters to the output pin.
- Hysteresis by a switched mirror ratio. The mirror is built from one unit finger (0.2 µm/0.5 µm). Its output side has one unit fewer than the diode, and a switch adds two more units while the output is asserted. The ratio therefore steps from 0.96 to 1.04 (0.955 to 1.045 on the high side), which moves the trip point by about ±5 mV. The switch is driven by its own inverter, so the load on the output pin stays outside the loop.

The vtune device always drains into the mirror diode. Near the trip that node moves by a few millivolts, so the Miller capacitance and the kickback seen by vtune stay small, and the gates of the two input devices are the only devices on it. `vref_lo` and `vref_hi` see one gate each.

The 20 µA from the bias block is sunk into a 4 µm/2 µm nMOS diode (`ib_mon` at 0.42 to 0.51 V). It is mirrored directly into the high comparator's 20 µA tail and its 2.5 µA second stage. A 5 µA leg feeds a pMOS reference (`pbias`) for the low comparator's 20 µA tail and its second stage. When vtune is far above 0.3 V the low pair takes its whole tail through one device at about 0.8 V source-gate, and the tail source drops out of saturation. That only lowers the supply current and does not affect the decision.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground |
| `vtune` | input | loop filter node, gates only |
| `ib_mon` | input | 20 µA from the bias block, sunk by a diode |
| `vref_lo` | input | 0.3 V threshold, one gate |
| `vref_hi` | input | 0.9 V threshold, one gate |
| `vt_lo` | output | 1 while vtune < vref_lo, CMOS |
| `vt_hi` | output | 1 while vtune > vref_hi, CMOS |

## Testbenches

- `benches/vtune_mon.sp` ramps vtune 0.1 → 1.1 → 0.1 V through 1 kΩ, 2 µs each way, with ideal references and 5 fF on each output. It prints the four trip points, the hysteresis, the input capacitance (the largest of 15 AC points from 0.1 to 1.1 V at 1 MHz), the power including the 20 µA bias current, the output levels, the 10 to 90% fall time of `vt_lo` and the `ib_mon` pin voltage.
- `benches/vtune_mon_static.sp` crosses each threshold at 10 mV/µs to give the static hysteresis and the offset of the trip centre from the reference. It repeats this with the references moved 30 mV inward (0.33 and 0.87 V), where the tails have the least headroom.
- `benches/vtune_mon_kick.sp` leaves vtune floating on 1 pF and ramps each reference slowly across it, so the comparator toggles both ways. It prints the step of vtune across each output edge and the charge drawn from each reference source across the same edges.
- `benches/vtune_mon_bias.sp` feeds the cell from `cells/bias.sp` (bias current and both references) and repeats the main ramp. It counts the output edges to catch chatter from the references' source impedance.

## Results

Every figure below is from a schematic simulation of the final cell.

| Figure | Deck | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| `trip_lo_rise_v` | vtune_mon | 0.3089 | 0.3080 | 0.3102 |
| `trip_lo_fall_v` | vtune_mon | 0.2923 | 0.2896 | 0.2949 |
| `trip_hi_rise_v` | vtune_mon | 0.9082 | 0.9113 | 0.9059 |
| `trip_hi_fall_v` | vtune_mon | 0.8925 | 0.8926 | 0.8923 |
| `hyst_lo_mv` (2 µs ramp) | vtune_mon | 16.6 | 18.4 | 15.2 |
| `hyst_hi_mv` (2 µs ramp) | vtune_mon | 15.7 | 18.8 | 13.6 |
| static hysteresis low, mV | vtune_mon_static | 10.3 | 11.6 | 9.2 |
| static hysteresis high, mV | vtune_mon_static | 9.9 | 12.5 | 8.4 |
| trip centre offset low, mV | vtune_mon_static | 0.6 | −1.1 | 2.4 |
| trip centre offset high, mV | vtune_mon_static | 0.3 | 2.0 | −1.0 |
| `cin_ff` | vtune_mon | 9.8 | 10.9 | 10.7 |
| `p_mw` | vtune_mon | 0.060 | 0.054 | 0.067 |
| `fall_lo_ps` | vtune_mon | 912 | 846 | 1425 |
| `ib_mon_v` | vtune_mon | 0.461 | 0.507 | 0.420 |
| kickback low, µV on 1 pF | vtune_mon_kick | 2.3 | 2.6 | 2.2 |
| kickback high, µV on 1 pF | vtune_mon_kick | 14.8 | 18.6 | 12.5 |
| charge into `vref_lo`, fC | vtune_mon_kick | 0.18 | 0.18 | 0.18 |
| charge into `vref_hi`, fC | vtune_mon_kick | 0.14 | 0.15 | 0.14 |
| edges per output, bias cell | vtune_mon_bias | 2 | 2 | 2 |
| trip centre low, bias cell, V | vtune_mon_bias | 0.3033 | 0.2957 | 0.3000 |
| trip centre high, bias cell, V | vtune_mon_bias | 0.9085 | 0.8924 | 0.8914 |
| `vref_lo` from bias cell, V | vtune_mon_bias | 0.3028 | 0.2969 | 0.2974 |
| `vref_hi` from bias cell, V | vtune_mon_bias | 0.9082 | 0.8905 | 0.8924 |

The outputs reach both rails within 0.4 µV at every corner. With the references 30 mV inward, the static hysteresis and offsets change by 0.3 mV or less.

The 2 µs ramp reads 5 to 7 mV more hysteresis than the slow ramp, because each trip is 5 to 7 ns late at 0.5 mV/ns (see `vtune_mon-ramp-lag.md`). The static figures apply when vtune moves slowly. The kickback into vtune is at most 0.02 fC, or about 0.1 mV on the roughly 0.2 pF that `cells/lpf.sp` plans for vtune with its loads. It includes the coupling of the slowly ramped reference during the 40 ns window. The reference side sees more (0.18 fC), because its device drains into the high-swing node. With the real bias cell this moves the references by at most 1.4 mV peak to peak over the whole ramp, and each output switches exactly once each way at every corner.

The supply is at most 1.26 V and every node stays between the rails, so no device sees more than 1.45 V at fast_cold.

## Presets for a loop testbench

Inside the window (both outputs 0), the internal nodes settle as follows:

| Node | Level |
|---|---|
| `d_lo`, `f_lo` | 0 |
| `e_lo` | vdd |
| `d_hi`, `f_hi` | vdd |
| `e_hi` | 0 |

The other internal nodes (`tail_lo`, `tail_hi`, `a_*`, `b_*`, `h_*`, `pbias`) are analog and need no preset.

## Not covered

- No mismatch or Monte Carlo run. The input pairs are small (1 and 0.5 µm²) to keep the input capacitance low, so their offset will be several millivolts and can be larger than the hysteresis.
- No noise analysis, and no layout or extraction.
- No closed-loop run with the real loop filter and bias block.
