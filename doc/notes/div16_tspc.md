# div16_tspc: TSPC divide-by-16

## Design

The divider is four TSPC divide-by-2 stages in a ripple chain. Each stage is the positive-edge Yuan-Svensson flip-flop with its last node fed back as data, so it toggles on every rising edge of its own clock. Stage 1 is clocked by `c1`, the buffered and gated copy of `ck`, and stage k+1 is clocked by `qk`. Two inverters buffer `q4` to `out`, so `out` follows `q4`.

The clock path is five gates: a small input inverter (about 4 fF on `ck`), three inverters that taper up at a fanout of 1 to 2, and a gated inverter that drives `c1`. The gentle taper lets every node swing to the rail on the real lane clock, which has a reduced high level and slow edges (see `div16_tspc-lane-clock.md`). Five inversions make `c1` the complement of `ck`, so stage 1 toggles on the falling edge of `ck`. The gated inverter has a wide static pMOS header and an nMOS pull-down, both driven by `hold`, which keep `c1` low in reset whatever `ck` does.

Stage 1 is sized to toggle at 4.6 GHz at slow_hot. Stage 2 is about 2/3 of stage 1 and stages 3 and 4 are near minimum. Every internal stack node (`ak`, `xk`, `yk`) carries a small MOS capacitor. Without them, clock and data kicks drove these floating nodes up to 0.25 V outside the rails and put 1.53 V across some devices at fast_cold (see `div16_tspc-node-stress.md`).

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground |
| `ck` | input | 3.2 GHz I lane clock, CMOS |
| `rst_n` | input | low holds every stage in state 0 and `out` low |
| `out` | output | 200 MHz feedback clock to the PFD `fb` input |

## Reset

Reset is asserted asynchronously. `rst_n` low drives `rst` high, which clears `q1` to `q4` through small nMOS devices, and two inverter delays later `hold` stops `c1` low. With every clock low each stage sits in precharge (`bk` high, `ak` high, pull-up of `qk` off), so the clear devices never fight. Every stage node is driven in reset, so the state should also hold with `ck` stopped. Only the case with `ck` running has been simulated (`div16_tspc_reset.sp`).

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

For the instance `xfbdiv` of the top-level deck the first line reads `.ic v(xfbdiv.q1)=0 v(xfbdiv.q2)=0 v(xfbdiv.q3)=0 v(xfbdiv.q4)=0`. The value vdd can be written as `{vdd}` in an `.ic` line, as `benches/div16_tspc_ic.sp` does.

`a1` is preset low so that no edge is taken at t = 0 if `ck` starts low (`c1` high). From this state `out` rises after the first falling edge of `ck`. The internal nodes `c1`, `y1` to `y4`, `z1` to `z4`, `q4b` and `out` settle by themselves in the operating point. `benches/div16_tspc_ic.sp` checks this with `ck` starting low and with `ck` starting high.

## Results

All figures are schematic simulations with wire loads (`cparasitic`) and no layout. `ck` comes from a PULSE behind 100 ohm with 30 ps edges, and `out` drives 8 fF plus 5 fF of wire. The bench prints `ok_4g_slow_hot` from its 4.0 GHz run at whatever corner it runs, and the figure binds at slow_hot.

| Figure | Deck | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| `fout_mhz` at 3.2 GHz | `div16_tspc.sp` | 200 | 200 | 200 |
| `duty_pct` | `div16_tspc.sp` | 48.9 | 48.5 | 49.2 |
| `tck_to_out_ps` (ck fall to out rise) | `div16_tspc.sp` | 668 | 928 | 489 |
| `trise_out_ps` (10 to 90%) | `div16_tspc.sp` | 45 | 62 | 32 |
| `p_mw` at 3.2 GHz | `div16_tspc.sp` | 0.512 | 0.444 | 0.581 |
| `cin_ck_ff` | `div16_tspc.sp` | 4.03 | 3.84 | 4.21 |
| `ok_4g_slow_hot` (4.0 GHz in) | `div16_tspc.sp` | 1 | 1 | 1 |
| `ok_0g5` (0.5 GHz in) | `div16_tspc.sp` | 1 | 1 | 1 |
| `ok_laneclock` (reduced swing, 100 ps edges) | `div16_tspc_laneclock.sp` | 1 | 1 | 1 |
| `vpair_max_v` at 3.2 GHz | `div16_tspc_stress.sp` | 1.439 | 1.344 | 1.446 |
| `vpair_3g46_v` at 3.46 GHz | `div16_tspc_stress.sp` | 1.445 | 1.323 | 1.447 |
| `vpair_4g_v` at 4.0 GHz | `div16_tspc_stress.sp` | 1.443 | 1.328 | 1.483 |
| `trst_to_out_ps` | `div16_tspc_reset.sp` | 218 | 308 | 155 |
| `rst_hold_ok` | `div16_tspc_reset.sp` | 1 | 1 | 1 |

The stress deck lists both ends of every terminal pair of every device and reports the largest voltage across any of them. Its two lists hold one entry for each pair of distinct terminals of each device, written out from the cell netlist, and must be updated when a device or net changes.

With the earlier three-gate clock path the divider still divided by 16 at 4.6 GHz at slow_hot and failed at 4.8 GHz. This was checked by hand with the stress stimulus at `tck` = 217 ps and 208 ps, and it is not part of a deck.

## Dummy on the Q lane

The top-level deck loads the Q lane buffer with a second `div16_tspc` whose `rst_n` is tied low. In reset the inverters ahead of the clock gate still switch and only `c1` is held, so the dummy presents the same load on `ck` as the working divider (`benches/div16_tspc_dummy.sp`).

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| `cin_reset_ff` | 4.03 | 3.84 | 4.21 |
| `p_reset_mw` | 0.223 | 0.193 | 0.253 |

The two dividers together draw 0.74 mW at tt, inside the 1.2 mW budget.

## Open points

- At fast_cold with a 4.0 GHz input, 1.48 V appears between `q1` and `b2`, above the 1.45 V design limit. At the top of the planned band (6.92 GHz, so 3.46 GHz here) the worst pair is 1.447 V (`q1` to `q2`), so the limit holds in operation but with only a few millivolts to spare. The five-gate clock path gives `c1` sharper edges, which kick `q1` harder than before (1.432 V with the three-gate path). In a hand run a 3 fF capacitor on `q1` brought the 4 GHz figure only to 1.46 V and made the divider fail at 4.6 GHz at slow_hot, so it was not kept.
