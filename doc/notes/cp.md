# Charge pump

The pump steers two 300 µA sources that never turn off. The DN source `XMdn` is 15 fingers of the 4/2 µm diode that sinks the 20 µA from `ib_cp`, and its gate `nbf` is filtered by 150 kΩ of rppd and 4 pF of MIM (corner near 265 kHz). The UP source `XMup` is a pMOS whose gate `pgf` comes through the same RC from `pgr`, the output of the replica op-amp. Each source feeds a pair of switches, one to `out` and one to the dump node `dump`. A NAND or NOR on each switch gate combines the PFD signal with `hold`, so the four switch gates have one gate delay each.

The replica branch holds four fingers of every device in the UP and DN paths, with its switches held on, and carries 80 µA. The UP source and its replica run at L = 1 µm, so the main UP current against the main DN current spreads 0.71% (one sigma) under mismatch at slow_hot, against 1.21% with two fingers at L = 0.5 µm (note "pump: static phase error spread under mismatch at slow_hot"). Its op-amp compares the replica mid node `vr` with `out` and drives the replica UP gate, so the UP current equals the DN current at the drain voltages that `out` sets. A 3 pF Miller capacitor with a 2.5 kΩ series resistor from `pgr` to `vr` compensates that loop. Because the main UP gate sits behind the 265 kHz filter, the replica loop can be faster than the filter without passing its noise to the main source.

The dump buffer is a unity-gain amplifier from `out` to `dump` that sources and sinks the whole Icp. Its input stage has an nMOS and a pMOS pair whose currents are summed into the two output gates `b_x1` and `b_y1`. A floating pair between those gates, biased two diodes from each rail, sets the rest current of the output devices and lets either one take several times the Icp (class AB). Two 0.25 pF Miller capacitors with 2 kΩ compensate it, and `dump` carries 1 pF for the kick of a short one-sided pulse. With `dump` at `out`, the source drains sit at the same voltage whichever way they are steered, so little charge is shared when a switch turns on, and the off switches to `out` see only the buffer offset.

Both op-amps need an input range of 0.25·vdd to 0.75·vdd. Each has an nMOS pair for the upper half and a pMOS pair (bulk on its own source) for the lower half. The replica op-amp pull-down has a cascode on `pbias`, which keeps its drain near its diode voltage and the offset under 6 mV.

With `hold` high, every switch steers to `dump` and a transmission gate ties `out` to `vmid`. The pump currents keep flowing into `dump`, so releasing `hold` needs no settling of the sources.

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `up`, `upb`, `dn`, `dnb` | in | PFD outputs, CMOS levels |
| `ib_cp` | in | 20 µA at the default trim from the bias block into a diode, pin at 0.42 to 0.51 V |
| `hold` | in | high parks both currents and ties `out` to `vmid` |
| `vmid` | in | hold level, 0.5·vdd |
| `out` | out | to the loop filter, 300 µA steps, 0.25·vdd to 0.75·vdd |

## Results

Schematic figures from `benches/cp.sp`, with 20 µA into `ib_cp` and 100 Ω and 40 ps edges on every input. The DC figures hold `out` with a source at 0.25·vdd, 0.5·vdd and 0.75·vdd (suffixes `_25`, `_50`, `_75`). The transient figures drive the loop filter cell with 0.45 pF on `vtune`, and the net charge is the integral of the current into the filter over one 5 ns cycle in which `up` and `dn` are both on for 300 ps. The last section steps `out` by 20 mV with the pump idle.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `i_up_ua` at 0.25 / 0.5 / 0.75·vdd | 283.0 / 299.6 / 302.5 | 270.6 / 292.4 / 294.8 | 287.2 / 308.2 / 312.2 | |
| `i_dn_ua` at 0.25 / 0.5 / 0.75·vdd | 283.7 / 299.8 / 302.2 | 272.8 / 292.6 / 294.6 | 287.6 / 308.4 / 311.9 | |
| `mismatch_pct_worst` (systematic) | 0.24 | 0.81 | 0.17 | 2 |
| `leak_na`, largest of the three | 0.018 | 0.40 | 0.037 | 10 at slow_hot |
| `dump_idle_mv` at 0.25 / 0.5 / 0.75·vdd | 2.4 / 2.5 / -2.7 | 0.3 / 2.5 / -4.1 | 1.3 / 1.0 / -5.3 | |
| `dump_one_sided_mv_worst` (full Icp into or out of `dump`) | 21 | 42 | 16 | |
| `q_net_fc` at 0.25 / 0.5 / 0.75·vdd | -1.50 / -0.91 / 1.12 | -1.34 / -1.08 / 0.78 | -1.37 / -0.58 / 0.97 | near 0 |
| `hold_dev_mv` (`out` from vmid, pulses running), worst | 0.79 | 0.91 | 0.50 | |
| `p_mw` at 0.5·vdd, 20 µA bias included | 0.56 | 0.51 | 0.61 | 0.9 at tt |
| `c_out_ff` | 94 | 100 | 87 | |
| `range_dn_half_v`, `range_up_half_v` (a source at half its current at vdd/2) | 0.079, 1.179 | | | |
| `v_node_max_v` / `v_node_min_v`, internal nodes, worst | 1.30 / -0.06 | 1.24 / -0.07 | 1.35 / -0.05 | 1.45 between any two |
| `vr_offset_mv` | -3.8 | -5.7 | -1.9 | |
| `dump_ring_mv` (15 to 30 ns after the step) | 0.81 | 1.56 | 0.16 | |

A net charge of -1.5 fC is 1.7% of the 90 fC in one 300 ps pulse, or about 5 ps of static phase offset. The note "Pump bench" gives the static error in lock.

The mismatch under the kit's mismatch models is measured by a DC-only copy of the bench's first section, ten seeds at slow_hot: the worst magnitude per seed ranges from 0.75% to 1.80% (seed 8, at 0.25·vdd), against 2%, and the buffer's idle offset at 0.5·vdd spreads from -3.7 to +7.9 mV (run folders `build/run/pump/mc`). The 2% row holds in these ten seeds, with little margin at the bottom of the window. The pump bench with ten samples is sign-off's own run and was not made here.

## Internal nodes

Operating points from the last section of `benches/cp.sp` (pump idle, `out` at 0.5·vdd) for `.ic` presets in a loop testbench. `nbf` and `pgf` sit behind 0.6 µs filters and are the ones worth presetting.

| Node | tt | slow_hot | fast_cold |
|---|---|---|---|
| `nbf` (and `ib_cp`) | 0.461 | 0.507 | 0.420 |
| `pgr`, `pgf` | 0.721 | 0.655 | 0.806 |
| `pbias` | 0.624 | 0.539 | 0.724 |
| `dump` | 0.603 | 0.573 | 0.631 |
| `sp` | 0.757 | 0.768 | 0.746 |
| `sn` | 0.461 | 0.392 | 0.525 |
| `vr` | 0.596 | 0.564 | 0.628 |

## Limitations

- The absolute current follows `ib_cp` (15 times) and falls by 6 to 8% at 0.25·vdd, where the DN source runs short of headroom. UP tracks it there.
- The `icp` trim steps of the bias cell (0.75 to 1.5 times) were not run in this bench. The buffer's tails and floating pair are biased from `ib_cp`, so they scale with the trim.
