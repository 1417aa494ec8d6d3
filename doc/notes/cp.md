# Charge pump

The pump steers two 300 µA sources that never turn off. The DN source `XMdn` is 15 fingers of the 4/2 µm diode that sinks the 20 µA from `ib_cp`, and its gate `nbf` is filtered by 150 kΩ of rppd and 4 pF of MIM (corner near 265 kHz). The UP source `XMup` is a pMOS whose gate `pgf` comes through the same RC from `pgr`, the output of the replica op-amp. Each source feeds a pair of switches, one to `out` and one to the dump node `dump`. A NAND or NOR on each switch gate combines the PFD signal with `hold`, so the four switch gates have one gate delay each.

The replica branch holds one finger of every device in the UP and DN paths, with its switches held on, and carries 20 µA. Its op-amp compares the replica mid node `vr` with `out` and drives the replica UP gate, so the UP current equals the DN current at the drain voltages that `out` sets. A 3 pF Miller capacitor with a 5 kΩ series resistor from `pgr` to `vr` compensates that loop. Because the main UP gate sits behind the 265 kHz filter, the replica loop can be faster than the filter without passing its noise to the main source.

The dump buffer is a unity-gain OTA from `out` to `dump` with 2 pF of MIM on `dump`. With `dump` at `out`, the source drains sit at the same voltage whichever way they are steered, so there is no charge sharing when a switch turns on, and the off switches to `out` see only the buffer offset, which keeps leakage under 0.5 nA.

Both op-amps need an input range of 0.3 to 0.9 V at 1.14 V. Each has an nMOS pair for the upper half and a pMOS pair (bulk on its own source) for the lower half, and the two pairs sum in cross-connected mirrors, so the output current is available across the range. The replica op-amp pull-down has a cascode on `pbias`, which keeps its drain near its diode voltage and the offset under 6 mV.

With `hold` high, every switch steers to `dump` and a transmission gate ties `out` to `vmid`. The pump currents keep flowing into `dump`, so releasing `hold` needs no settling of the sources.

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `up`, `upb`, `dn`, `dnb` | in | PFD outputs, CMOS levels |
| `ib_cp` | in | 20 µA from the bias block into a diode, pin at 0.42 to 0.51 V |
| `hold` | in | high parks both currents and ties `out` to `vmid` |
| `vmid` | in | hold level, 0.6 V |
| `out` | out | to the loop filter, 300 µA steps, 0.3 to 0.9 V |

## Results

Schematic figures. `benches/cp.sp` holds `out` with an ideal source for the DC figures and drives the loop filter of the plan (17 kΩ with 12.5 pF, 0.3 pF, then 2 kΩ with 0.15 pF) for the transient ones, with 100 Ω and 40 ps edges on every input. The net charge is the integral of the current into the filter over one 5 ns cycle in which `up` and `dn` are both on for 300 ps. `benches/cp_stab.sp` steps `out` by 20 mV and measures the capacitance at `out` with the pump idle.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `i_up_ua` at out 0.3 / 0.6 / 0.9 V | 283.0 / 299.5 / 302.4 | 274.3 / 292.7 / 295.7 | 285.6 / 307.0 / 311.5 | |
| `i_dn_ua` at out 0.3 / 0.6 / 0.9 V | 283.7 / 299.8 / 302.2 | 276.1 / 292.9 / 294.8 | 286.2 / 307.4 / 311.7 | |
| `mismatch_pct_worst` | 0.27 | 0.64 | 0.22 | 2 |
| `leak_na`, largest of the three | 0.018 | 0.40 | 0.040 | 10 at slow_hot |
| `q_net_fc` at out 0.3 / 0.6 / 0.9 V | -0.69 / -1.33 / -1.43 | -0.28 / -1.69 / -1.28 | -0.49 / -0.68 / -1.08 | near 0 |
| `hold_dev_mv` (out from vmid, pulses running) | 0.49 | 0.49 | 0.41 | |
| `p_mw` at out 0.6 V, 20 µA bias included | 0.57 | 0.53 | 0.62 | 0.9 at tt |
| `c_out_ff` | 97 | 104 | 90 | |
| `v_node_max_v` / `v_node_min_v`, internal nodes in the transient | 1.30 / -0.06 | 1.25 / -0.07 | 1.35 / -0.05 | 1.45 between any two |
| `vr_offset_mv` | -3.8 | -5.5 | -2.0 | |

A net charge of -1.3 fC is 1.5% of the 90 fC in one 300 ps pulse, or about 4 ps of static phase offset. No Monte Carlo mismatch run and no noise run were made. The mismatch above is systematic only.

## Internal nodes

Operating points from `benches/cp_op.sp` (pump idle, out 0.6 V) for `.ic` presets in a loop testbench. `nbf` and `pgf` sit behind 0.6 µs filters and are the ones worth presetting.

| Node | tt | slow_hot | fast_cold |
|---|---|---|---|
| `nbf` (and `ib_cp`) | 0.461 | 0.507 | 0.420 |
| `pgr`, `pgf` | 0.721 | 0.654 | 0.806 |
| `pbias` | 0.624 | 0.539 | 0.724 |
| `dump` | 0.598 | 0.596 | 0.600 |
| `sp` | 0.755 | 0.775 | 0.733 |
| `sn` | 0.459 | 0.396 | 0.511 |
| `vr` | 0.596 | 0.595 | 0.598 |

## Limitations

- The dump buffer delivers 40 to 80 µA, so a long one-sided pulse lets `dump` leave `out` (see `cp-dump-drive.md`). In lock this does not arise.
- The pump adds about 0.1 pF at `out`, which adds to C2 of the loop filter.
- The absolute current follows `ib_cp` (15 times) and falls by 6% at out 0.3 V, where the DN source runs short of headroom. UP tracks it there.
