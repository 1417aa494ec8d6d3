# pfd: phase-frequency detector

## Design

The PFD is the usual pair of D flip-flops with D tied high and a common reset, built in `cells/pfd.sp` from sg13_lv devices only. Each input goes through two inverters (`refb`, `clkref` and `fbb`, `clkfb`), so the flip-flop clock is in phase with the pin.

Each flip-flop is one dynamic TSPC stage. While the clock is low, `xup` is precharged by a single 2.4 µm pMOS. On the rising edge the clock nMOS and `xup` discharge `qbup`, and `upint` rises. The reset nMOS (12 µm) pulls `xup` low, which turns on the 12 µm pMOS that restores `qbup`. There is no reset device in series with the precharge pMOS, so when reset and a low clock overlap (only at phase errors above about 2.2 ns) the small precharge pMOS loses to the reset nMOS for that time.

`upint` feeds the output split. The true leg is an inverter and the complement leg is an always-on pass gate sized to the same delay, and a weak cross-coupled pair between `updrive` and `upbdrive` pulls the two crossings together. Inverters of 1 µm nMOS drive `up` and `upb`, with a 1.6 µm pMOS on `up` and a 0.8 µm nMOS on `upb`, so that `up` rises and `upb` falls later than on the dn side (below). The dn side is otherwise an exact copy, with 1/2 µm and 1/2.5 µm output inverters.

The reset AND is fed by its own inverters on `qbup` and `qbdn` (`upres`, `dnres`), so the load that changes with the other side never sits on the timing path. It is a pass-gate NAND built twice with up and dn swapped, with two parallel pull-ups, so no node in it is ever left floating. Its output `rstb` drives an inverter, a 2.1 kΩ rppd (0.5 by 4 µm) and 13.5 fF of MIM, and the RC node is the reset net `rst` itself, which drives the two reset nMOS gates. The loop therefore ends near the nMOS threshold and not at a logic gate fed by a slow ramp (see "PFD: reset width spread over the corners").

The reset width is the loop from `qbup` falling to `qbup` rising. In the speed-sized cell described by the earlier notes, at tt it split into 49 ps for `upres`, 65 ps for the NAND, 27 ps for the RC driver, 120 ps from the driver to `xup` falling (RC plus threshold) and 44 ps to restore `qbup`, 304 ps in all with the 6.7 µm resistor (the `stage_*_ps` and `loop_ps` figures of `benches/pfd.sp`). The output pulse is about 20 ps shorter than the loop, because `up` falls faster than it rises.

The pump hangs about 25% more gate on `upb` and `dnb` than on `up` and `dn`, so the complement drivers have a 2.5 µm pMOS (see "PFD: upb trailing up under the pump's gates").

Every device except the output inverters is four times its speed-sized width, and the flip-flops' eight times, because the kit's mismatch spread the static phase error too far at slow_hot. The `up` side's later rising edge makes the UP pulse shorter by as much as the pump's UP pulse charges more per picosecond than its DN pulse, so the detector and the pump together balance near zero lag at slow_hot (note "pump: static phase error spread under mismatch at slow_hot").

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground |
| `ref` | input | 200 MHz reference, CMOS |
| `fb` | input | 200 MHz feedback from `div16_tspc`, CMOS |
| `up` | output | high while ref leads, plus the reset pulse |
| `upb` | output | complement of `up` |
| `dn` | output | high while fb leads, plus the reset pulse |
| `dnb` | output | complement of `dn` |

## Testbench

`benches/pfd.sp` runs eight copies of the PFD in one 41 ns transient, each with its own ref and fb sources behind 100 Ω with 40 ps edges (fb is a repeating PWL in the phase copies).

- Five phase copies differ in the ref lead (0, +`lead`, -`lead`, +`small_lead`, -`small_lead`) and load every output with `cgate` plus a `cwire` of `cparasitic`.
- The pump-loaded copy has aligned inputs and the gate sizes of the switch drivers in `cells/cp.sp` as loads (2 µm pMOS and 2 µm nMOS on `up` and `dn`, 4 µm pMOS and 1 µm nMOS on `upb` and `dnb`).
- Two frequency copies run ref at `fast_period` against fb at `period` and the reverse, so the phase error sweeps through more than a whole period and reset also overlaps a low clock.

The aligned copy has its own supply for `p_mw`. Edges are taken in the fourth reference cycle at vdd/2, the reset-loop stages in the aligned copy's second cycle, and `failures` counts measurements that did not trigger and a run that ended early.

| Parameter | Default | Use |
|---|---|---|
| `period`, `edge`, `start`, `rsrc` | 5n, 40p, 1n, 100 | reference period, source edges, first edge, source resistance |
| `lead`, `small_lead` | 50p, 5p | ref leads of the phase copies |
| `fast_period` | 4.3n | faster input of the frequency copies |
| `cgate`, `cwire` | 5f, 3f | output loads of the phase and frequency copies |
| `tstop` | 41n | transient length |

`vpeak_v` is the largest excursion of any internal node or output above vss, or below vdd, in the 0 and ±`lead` copies. It bounds every terminal pair with one terminal on a rail. It does not cover a pair of two internal nodes that move apart at the same moment.

## Results

Schematic figures with wire loads as `cparasitic`, no layout, each at its corner's own supply and temperature, from the full `benches/pfd.sp` on the present cell (design runs in `build/run/i37/fin_pfd_CORNER`).

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `reset_ps` (aligned) / `reset_pump_ps` | 290 / 290 | 379 / 379 | 226 / 226 | 200 to 400 |
| `late_min_ps` (late input's pulse, 50 ps apart) | 279 | 363 | 218 | 200 to 400 |
| `skew_ps` / `skew_lead50_ps` / `skew_lag50_ps` / `skew_pump_ps` | 3.12 / 3.30 / 2.96 / 3.56 | 4.49 / 4.58 / 4.41 / 4.92 | 2.03 / 2.20 / 1.88 / 2.42 | 5 |
| `gain_lead5_ps` / `gain_lag5_ps` | -0.02 / -10.06 | -2.20 / -12.22 | 1.59 / -8.45 | |
| `gain_lead50_ps` / `gain_lag50_ps` | 44.8 / -54.9 | 42.7 / -57.1 | 46.4 / -53.2 | |
| `align_up_rise_ps` / `align_up_fall_ps` | -3.51 / 5.29 | -5.64 / 7.97 | -2.45 / 3.42 | |
| `align_pump_up_rise_ps` / `align_pump_up_fall_ps` | -5.45 / 3.39 | -8.18 / 5.36 | -4.18 / 2.18 | |
| `loop_ps` / `stage_rc_ps` | 302 / 130 | 396 / 157 | 234 / 108 | |
| `up_duty_reffast_pct` / `dn_duty_reffast_pct` | 45.5 / 5.7 | 46.9 / 7.5 | 44.4 / 4.5 | |
| `up_duty_fbfast_pct` / `dn_duty_fbfast_pct` | 5.6 / 45.3 | 7.3 / 46.9 | 4.4 / 44.2 | |
| `p_mw` (locked, aligned) | 0.242 | 0.216 | 0.272 | 0.4 at tt |
| `vpeak_v` | 1.34 | 1.27 | 1.40 | 1.45 at fast_cold |
| `failures` | 0 | 0 | 0 | 0 |

The skew is the `up` side's later rising edge, set for the pump's balance, and with it the up width less the dn width at zero lead is -5.0, -7.2 and -3.4 ps at tt, slow_hot and fast_cold. Between ref leading and lagging by 5 ps the gain moves by 10.0 ps at every corner, so there is still no dead zone. In the frequency copies the slower side gives reset pulses only, and the sign is right at every corner.

## Open points

- Only the three corners at their own supply and temperature were run, not the crossings.
- Mismatch is run in the pump bench, not in this deck.
