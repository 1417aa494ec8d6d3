# div16_tspc: TSPC divide-by-16

## Design

The divider is four TSPC divide-by-2 stages in a ripple chain. Each stage is the positive-edge Yuan-Svensson flip-flop with its last node fed back as data, so it toggles on every rising edge of its own clock. Stage 1 is clocked by `c1`, the buffered and gated copy of `ck`, and stage k+1 is clocked by `qk`. Four inverters at a fanout of about 2.4 (the subcircuit `div16_tspc_out`) buffer `q4` to `out`, so `out` follows `q4`. They give `fb` about the reference's edge at the detector, 33 ps from 20 to 80% at slow_hot, because the detector's input buffers delay a slower edge more (note "pump: static phase error with the divider's own feedback edge").

The clock path is five gates: a small input inverter (about 4 fF on `ck`), three inverters that taper up at a fanout of 1 to 2, and a gated inverter that drives `c1`. The gentle taper lets every node swing to the rail on the real lane clock, which has a reduced high level and slow edges (see "div16_tspc: clock path lost the pulse on the real lane clock"). Five inversions make `c1` the complement of `ck`, so stage 1 toggles on the falling edge of `ck`. The gated inverter has a wide static pMOS header and an nMOS pull-down, both driven by `hold`, which keep `c1` low in reset whatever `ck` does.

Stage 1 is sized to toggle well above 4.0 GHz at slow_hot. Stage 2 is about 2/3 of stage 1 and stages 3 and 4 are near minimum. Every internal stack node (`ak`, `xk`, `yk`) carries a small MOS capacitor, and `q1` carries one too. Without them, clock and data kicks drove these floating nodes up to 0.25 V outside the rails and put 1.53 V across some devices at fast_cold (see "div16_tspc: floating stack nodes above the 1.45 V limit at fast_cold").

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground |
| `ck` | input | 3.2 GHz I lane clock, CMOS |
| `rst_n` | input | low holds every stage in state 0 and `out` low |
| `out` | output | 200 MHz feedback clock to the PFD `fb` input |

## Reset

Reset is asserted asynchronously. `rst_n` low drives `rst` high, which clears `q1` to `q4` through small nMOS devices, and two inverter delays later `hold` stops `c1` low. With every clock low each stage sits in precharge (`bk` high, `ak` high, pull-up of `qk` off), so the clear devices never fight. Every stage node is driven in reset, so the state should also hold with `ck` stopped. Only the case with `ck` running has been simulated (the `_3g2` case of `benches/div16_tspc.sp`).

Release is not synchronised to `ck`. The clear devices let go first and `hold` opens the clock gate two inverter delays later. If `ck` is low when the gate opens, `c1` rises at once and that counts as the first edge, so the first output edge after release can come up to one `ck` cycle early. The loop sees this only as a phase step at start-up.

## Presetting state zero

The loop testbench can start the divider in state 0 (all stages cleared, `out` low) with these presets on the instance, with `rst_n` high from t = 0:

| Node | Value |
|---|---|
| `q1 q2 q3 q4` | 0 |
| `a1` | 0 |
| `a2 a3 a4` | vdd |
| `b1 b2 b3 b4` | vdd |
| `x1 x2 x3 x4` | vdd |

For the instance `xfbdiv` of the top-level deck the first line reads `.ic v(xfbdiv.q1)=0 v(xfbdiv.q2)=0 v(xfbdiv.q3)=0 v(xfbdiv.q4)=0`. The value vdd can be written as `{vdd}` in an `.ic` line, as `benches/div16_tspc.sp` does.

`a1` is preset low so that no edge is taken at t = 0 if `ck` starts low (`c1` high). From this state `out` rises after the first falling edge of `ck`. The internal nodes `c1`, `y1` to `y4`, `z1` to `z4`, the output buffer's nodes and `out` settle by themselves in the operating point. The `_ic_low` and `_ic_high` cases of `benches/div16_tspc.sp` check this with `ck` starting low and with `ck` starting high.

## Testbench

`benches/div16_tspc.sp` runs one transient per case. The divider's `out` drives 8 fF of PFD input plus 5 fF of wire. In the clock cases `ck` is a PULSE behind 100 ohm. A copy with `rst_n` tied low (the Q lane dummy) sees the same clock on its own supply. In the chain cases `ck` comes instead from the real lane clock: a tank-like sine pair behind 50 ohm drives `div2_cml` through its own coupling, the two `cml2cmos` buffers with their 150 fF lane loads follow, the I lane clocks the divider and the Q lane a reset-held dummy. The chain takes the bias cell's current at the corner, picked by the supply (17.6 and 8.8 µA at slow_hot, 22.2 and 11.1 µA at fast_cold). Every case starts from the state-zero presets and releases `rst_n` after `trel`, and `ok` is 1 when five output periods are each 16 input periods within a quarter period and `out` reaches 95% and 5% of vdd.

| Case | Clock | Also measured |
|---|---|---|
| `_3g2` | 3.2 GHz, full swing, 30 ps edges | delay, rise, power, input charge, reset while running, the held copy |
| `_4g`, `_3g6`, `_0g5` | 4.0, 3.6 and 0.5 GHz, full swing | |
| `_lane46`, `_lane54` | 3.2 GHz, 0.91 vdd high, 125 ps ramps, 46% and 54% duty | duty of `c1` |
| `_ic_low`, `_ic_high` | 3.2 GHz from the presets with `rst_n` high, `ck` starting low or high | first rise after the first fall of `ck` |
| `_chain_5g8`, `_chain_7g2` | lane clock from a 5.8 or 7.2 GHz tank (2.9 and 3.6 GHz), slow_hot and fast_cold only | lane clock levels, duty and frequency |

| Parameter | Default | Use |
|---|---|---|
| `tck`, `high`, `duty`, `tedge`, `invert`, `tdelay`, `rsrc` | 312.5p, 1, 0.5, 30p, 0, 0, 100 | clock period, high level as a fraction of vdd, duty, ramp, inverted start, delay, source resistance |
| `trel`, `preset`, `tassert`, `trelease` | 4.75 `tck` + 15p, 0, 1, `tassert` + 5n | reset release, start with `rst_n` high, second reset pulse |
| `cpfd`, `cwire` | 8f, 5f | output load |
| `chain`, `ftank`, `vtank`, `ib_cml`, `ib_buf` | 0, 6.4g, 0.3, 20u, 10u | lane clock chain and its bias |

Every case prints `vpair` for its run, the largest voltage across any terminal pair of any device of the divider. The deck's two node lists hold one entry for each pair of distinct terminals of each device, written out from the cell netlist, and must be updated when a device or net changes.

## Results

Schematic figures from `benches/div16_tspc.sp` with wire loads (`cparasitic`) and no layout, each at its corner's own supply and temperature. The 4.0 GHz case binds at slow_hot and is printed at every corner.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `ok_3g2`, `fout_3g2_mhz` | not run | 1, 200 | 1, 200 | 1, 200 |
| `duty_3g2_pct` | not run | 48.5 | 49.2 | |
| `tck_to_out_ps` (ck fall to out rise) | not run | 935 | 494 | |
| `trise_out_ps` (10 to 90%) | not run | 62.4 | 32.4 | |
| `p_mw` at 3.2 GHz | not run | 0.450 | 0.592 | |
| `p_held_mw` (dummy in reset) | not run | 0.193 | 0.253 | |
| `cin_ck_ff` / `cin_held_ff` | not run | not valid (a) | 4.209 / 4.209 | |
| `trst_to_out_ps`, `rst_hold_ok` | not run | 308, not valid (a) | 155, 1 | 1 |
| `ok_4g` | not run | 1 | 1 | 1 at slow_hot |
| `ok_3g6`, `ok_0g5` | not run | 1, 1 | 1, 1 | 1 |
| `ok_lane46`, `ok_lane54` | not run | 1, 1 | 1, 1 | 1 |
| `c1_duty_lane46_pct` / `c1_duty_lane54_pct` | not run | 60.4 / 48.9 | 57.5 / 49.4 | |
| `ok_preset_ic_low`, `ok_preset_ic_high` | not run | not valid (a) | 1, 1 | 1 |
| `vpair_3g2_v` | not run | 1.325 | 1.436 | 1.45 at fast_cold |
| `vpair_3g6_v` | not run | 1.326 | 1.439 | 1.45 at fast_cold |
| `vpair_4g_v` | not run | 1.320 | 1.453 | |

(a) The slow_hot run used an earlier state of the deck, whose input-charge window did not start at a `ck` edge and whose `rst_hold_ok` and `ok_preset` lines did not evaluate, so these three figures are missing there. The same run gave `restart_period_tck = 16`, `out_held_peak_v` near 0 and `first_rise_ic_low_ps = 970`, and its other figures are valid.

The tt column was not run on this version of the cell and deck. The two dividers together draw 0.64 mW at slow_hot and 0.85 mW at fast_cold, and the earlier cell drew 0.74 mW at tt, against the 1.2 mW budget at tt. The held copy shows the load that the dummy puts on the Q lane.

## Real lane clock

The feedback divider was checked with the real lane clock over the band search's range (DR-26): `div2_cml` driven by a tank-like 0.3 V sine pair at 5.8 and 7.2 GHz, both `cml2cmos` buffers, and the divider on the I lane, at slow_hot and fast_cold with the bias cell's currents at those corners.

| Figure | slow_hot 2.9 GHz | slow_hot 3.6 GHz | fast_cold 2.9 GHz | fast_cold 3.6 GHz |
|---|---|---|---|---|
| `ok_chain` | 1 | 1 | 1 | 1 |
| `fout_chain_mhz` | 181 | 225 | 181 | 225 |
| `lane_chain_ghz` | 2.900 | 3.600 | 2.900 | 3.600 |
| `lane_high_chain_v` / `lane_low_chain_v` | 1.078 / -0.004 | 0.990 / 0.095 | 1.295 / -0.026 | 1.291 / -0.025 |
| `lane_duty_chain_pct` | 47.1 | 48.4 | 49.9 | 50.0 |
| `vpair_chain_v` | 1.327 | 1.324 | 1.436 | 1.439 |

## Open points

- At fast_cold with a 4.0 GHz full-swing clock the worst pair is 1.453 V, above the 1.45 V design limit. The band search presents at most 3.6 GHz on the lane clock, where the figures above hold the limit (see "div16_tspc: floating stack nodes above the 1.45 V limit at fast_cold").
- Not run: the deck at tt, the crossings (slow and cold, fast and hot at low supply), mismatch, and the reset hold with `ck` stopped.
