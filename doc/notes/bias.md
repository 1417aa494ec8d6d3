# Bias

The bias block is a Vgs/R current source with negative feedback, after the Vt/R source of *Phase noise suppression techniques for high frequency synthesizers in 65 nm CMOS* (Qin et al., section 2). MN1 holds the top of R1 (node `vgs`) at its own Vgs, the follower MN2 closes the loop around it, and the pMOS pair MP3/MP4 returns the current to the drain of MN1. The core runs at about 10 µA, so R1 is 32 kΩ of rppd and each current output is a 2.05x copy of MP3.

The three voltages come from one rppd string fed by the pMOS MPP. A pMOS-input amplifier compares the string's `feedback` tap with `vgs` and drives MPP through the nMOS stage MNCS and the diode MPDI. The string therefore carries Vgs/R like the core, and its taps are fixed ratios of Vgs of MN1, so the rppd spread cancels in the voltages and the supply does not enter. The tap ratios put `vref_lo` 3.7% below the feedback tap, `vmid` at twice and `vref_hi` at three times `vref_lo`.

MN1 is sized so that its Vgs stays flat across the sign-off corners. At about 1.6 µA per µm of width, Vgs falls with temperature by roughly as much as the slow and fast corners raise and lower the threshold. So slow_hot (ss, 105 °C) and fast_cold (ff, −40 °C) land within 6 mV of tt at `vref_lo`. The same balance does not hold at tt over temperature or at the crossings, which is covered under limitations below.

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `en` | in | high runs the block, low turns every current off |
| `ib_cp`, `ib_vco`, `ib_cml`, `ib_buf`, `ib_mon` | out | 20 µA each, sourced from vdd into a diode-connected nMOS (`ib_buf` feeds two buffers, 10 µA each) |
| `vmid` | out | 0.6 V, hold level of the pump output |
| `vref_lo`, `vref_hi` | out | 0.3 V and 0.9 V, comparator thresholds of the vtune monitor |

## Start-up and enable

With `en` low, the mirror gate `pgate` is pulled to vdd, `gate2` and the amplifier output `amp_out` are pulled to vss, and MPDI's gate is pulled to vdd, so no output carries current (under 1 nA at every corner). The start-up node `sense` is held at vss.

When `en` rises, MSU injects a few tens of µA into `gate2` and the core comes up. MSP, a half copy of the core current, then lifts `sense` over the weak sink MSN, and the inverter on `sense` turns MSN off. From then on `sense` sits at vdd, MSU has no gate drive and the start-up leg carries 0.05 to 0.14 nA. Note that the leg does not re-arm by itself: after a supply collapse with `en` held high, `en` must be taken low and high again to restart the core.

The string amplifier is compensated by 1 pF at `amp_out` with a 32 kΩ zero placed on the pole of `vmid` with its 1 pF load. The step response of `vmid` shows no ringing at any corner.

## Internal nodes

Operating points from `.op` in `benches/bias_pin.sp` (pin at 0.4 V), for `.ic` presets in a loop testbench. A preset must put `sense` and `startsrc` at vdd and `senseb` at vss, or the start-up leg fires once more.

| Node | tt | slow_hot | fast_cold |
|---|---|---|---|
| `pgate` | 0.617 | 0.544 | 0.712 |
| `gate2` | 0.704 | 0.705 | 0.680 |
| `vgs` | 0.314 | 0.308 | 0.309 |
| `r1mid` | 0.157 | 0.154 | 0.154 |
| `amp_out`, `zero` | 0.402 | 0.420 | 0.377 |
| `mirror` | 0.397 | 0.409 | 0.375 |
| `tail` | 0.878 | 0.869 | 0.856 |
| `pdrive` | 0.599 | 0.523 | 0.696 |
| `feedback` | 0.314 | 0.308 | 0.309 |
| `sense`, `startsrc` | vdd | vdd | vdd |
| `senseb`, `enb` | 0 | 0 | 0 |

## Results

Schematic figures from `benches/bias.sp`, each at its corner's own supply and temperature. The loads are described below the table.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `i_cp_ua` (other outputs within 0.04 µA) | 20.07 | 17.58 | 22.22 | 16 to 24 |
| `vmid_v` | 0.6054 | 0.5935 | 0.5950 | 0.57 to 0.63 |
| `vref_lo_v` | 0.3028 | 0.2969 | 0.2974 | 0.27 to 0.33 |
| `vref_hi_v` | 0.9082 | 0.8905 | 0.8924 | 0.87 to 0.93 |
| `t_settle_ns` | 287 | 416 | 210 | 1000 |
| `p_core_mw` | 0.060 | 0.050 | 0.070 | 0.3 at tt |
| `i_start_na` (start-up leg, settled) | 0.05 | 0.13 | 0.05 | |
| `v_node_max_v` (any node) | 1.24 | 1.19 | 1.29 | 1.45 |

Settling is the last exit after `en` rises from a band of 1% around each final current and 3 mV around each final voltage. The power excludes the five output currents.

The testbench loads each current output with a diode-connected sg13_lv_nmos (W = 2 µm, L = 0.5 µm), two of them on `ib_buf`, and loads `vmid` with 1 pF and `vref_lo`, `vref_hi` with 20 fF each. `en` is driven through 100 Ω with a 40 ps edge.

Further decks, all run at the three corners:

- `benches/bias_pin.sp` forces `ib_cp` from 0.4 to 0.75 V. The current drops by 1.4 to 1.6% across that range.
- `benches/bias_loop.sp` pulls 1 µA out of `vmid`. The DC shift is 0.3 to 0.7 mV and it settles in 130 to 350 ns without ringing. The supply rejection of `vref_hi` is −27 to −35 dB at 1 kHz.
- `benches/bias_hold.sp` starts the block with `vmid` tied through a transmission gate to `cells/lpf.sp`, as in the pump's hold state. vtune reaches `vmid` within 3 mV after 0.50 µs (fast_cold), 0.88 µs (tt) and 1.44 µs (slow_hot). The time is set by how fast the string loop charges C1 of the filter (12 pF behind 18 kΩ), and `vref_hi` peaks at 1.03 to 1.13 V while it does.
- `benches/bias_ramp.sp` ramps the supply over 10 µs with `en` following it, then pulses `en` low for 0.5 µs. The block starts on the ramp and restarts within 176 to 280 ns after the pulse.

With the supply moved to the other end of its range at each corner (1.14 and 1.26 V at tt, 1.26 V at slow_hot, 1.14 V at fast_cold), `vref_hi` moves by at most 3.7 mV and the currents by at most 0.7%.

## Limitations

The voltages hold ±30 mV only where process and temperature move together, as they do in the three sign-off corners. Runs of `benches/bias.sp` at other points of the range give:

| Models, temperature, supply | `i_cp_ua` | `vref_lo_v` | `vmid_v` | `vref_hi_v` | `t_settle_ns` |
|---|---|---|---|---|---|
| tt, −40 °C, 1.2 V | 22.61 | 0.3381 | 0.6762 | 1.0143 | 287 |
| tt, 105 °C, 1.2 V | 16.40 | 0.2506 | 0.5011 | 0.7518 | 319 |
| slow_hot models, −40 °C, 1.14 V | 22.97 | 0.3652 | 0.7302 | 1.0954 | 862 |
| fast_cold models, 105 °C, 1.14 V | 14.93 | 0.2048 | 0.4096 | 0.6144 | 267 |

Every voltage fails at these points, and the current fails at the fast and hot crossing. The reference is a MOS Vgs, which moves by about −1.8 mV/K and by about ±130 mV between ss and ff when scaled to `vref_hi`. No mix of Vgs and a PTAT term of MOS devices removes both, so a fix needs a reference that the process does not move (a bandgap on the kit's HBT or pn diodes, which our device rules do not allow now) or a trim. `bias-temperature-range.md` has the details.

Other points to note:

- The ib_buf pin sits at 0.38 V at fast_cold with the two stand-in diodes, below the 0.4 V that the receiving blocks assume. This is a property of the stand-in load, and the output stays saturated there.
- Mismatch was not simulated. The 2 µm by 1 µm input pair of the string amplifier is the main offset source and moves all three voltages by the same ratio.
