# pfd: phase-frequency detector

## Design

The PFD is the usual pair of D flip-flops with D tied high and a common reset, built in `cells/pfd.sp` from sg13_lv devices only. Each input goes through two inverters (`refb`, `clkref` and `fbb`, `clkfb`), so the flip-flop clock is in phase with the pin.

Each flip-flop is one dynamic TSPC stage. While the clock is low, `xup` is precharged by a single 0.3 µm pMOS. On the rising edge the clock nMOS and `xup` discharge `qbup`, and `upint` rises. The reset nMOS (1.5 µm) pulls `xup` low, which turns on the 1.5 µm pMOS that restores `qbup`. There is no reset device in series with the precharge pMOS, so when reset and a low clock overlap (only at phase errors above about 2.2 ns) the small precharge pMOS loses to the reset nMOS for that time.

`upint` feeds the output split. The true leg is an inverter and the complement leg is an always-on pass gate sized to the same delay, and a weak cross-coupled pair between `updrive` and `upbdrive` pulls the two crossings together. Equal 1/2 µm inverters drive `up` and `upb`. The dn side is an exact copy.

The reset AND is fed by its own inverters on `qbup` and `qbdn` (`upres`, `dnres`), so the load that changes with the other side never sits on the timing path. It is a pass-gate NAND built twice with up and dn swapped, with two parallel pull-ups, so no node in it is ever left floating. Its output `rstb` drives an inverter, a 3.6 kΩ rppd (0.5 by 7 µm) and 13.5 fF of MIM, and the RC node is the reset net `rst` itself, which drives the two reset nMOS gates. The loop therefore ends near the nMOS threshold and not at a logic gate fed by a slow ramp (see "PFD: reset width spread over the corners").

The reset width is the loop from `qbup` falling to `qbup` rising. At tt it splits into 49 ps for `upres`, 65 ps for the NAND, 27 ps for the RC driver, 120 ps from the driver to `xup` falling (RC plus threshold) and 44 ps to restore `qbup`, 304 ps in all with the 6.7 µm resistor (the `stage_*_ps` and `loop_ps` figures of `benches/pfd.sp`). The output pulse is about 20 ps shorter than the loop, because `up` falls faster than it rises.

The pump hangs about 25% more gate on `upb` and `dnb` than on `up` and `dn`, so the complement drivers have a 2.5 µm pMOS and their pass gates are 0.5 / 1.6 µm (see "PFD: upb trailing up under the pump's gates").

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

Schematic figures with wire loads as `cparasitic`, no layout, each at its corner's own supply and temperature. The reset resistor was lengthened from 6.7 to 7 µm after the full runs of `benches/pfd.sp`, to lift the late input's pulse at fast_cold above 200 ps. The figures that the resistor moves were run again on the final cell with a scratch copy of `benches/pfd.sp` that keeps only the aligned, ±50 ps and pump-loaded copies.

| Figure (final cell, scratch copy) | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `reset_ps` (aligned) | 285 | 392 | 211 | 200 to 400 |
| `late_min_ps` (late input's pulse, 50 ps apart) | 273 | 375 | 202 | 200 to 400 |
| `reset_pump_ps` | 285 | 392 | 212 | 200 to 400 |
| `skew_ps` / `skew_lead50_ps` | 0.0 / 0.45 | 0.0 / 0.47 | 0.0 / 0.36 | 5 |
| `align_up_rise_ps` / `align_up_fall_ps` | -1.36 / 3.68 | 0.60 / 3.00 | -1.26 / 2.92 | |
| `align_pump_up_rise_ps` / `align_pump_up_fall_ps` | -3.53 / 1.22 | -2.11 / -0.26 | -3.11 / 1.11 | |
| `loop_ps` / `stage_rc_ps` | 307 / 123 | 424 / 160 | 225 / 93 | |
| `p_mw` (locked, aligned) | 0.071 | 0.064 | 0.079 | 0.4 at tt |
| `vpeak_v` | 1.34 | 1.27 | 1.40 | 1.45 at fast_cold |

| Figure (6.7 µm resistor, full deck) | tt | slow_hot | fast_cold |
|---|---|---|---|
| `reset_ps` / `late_min_ps` | 282 / 270 | 388 / 372 | 209 / 200 |
| `skew_lag50_ps` / `skew_pump_ps` | -0.45 / 0.0 | -0.48 / 0.0 | -0.36 / 0.0 |
| `gain_lead50_ps` / `gain_lag50_ps` | 49.6 / -49.6 | 49.6 / -49.6 | 49.7 / -49.7 |
| `gain_lead5_ps` / `gain_lag5_ps` | 4.97 / -4.97 | 4.98 / -4.97 | 4.95 / -4.95 |
| `up_duty_reffast_pct` / `dn_duty_reffast_pct` | 45.1 / 5.5 | 36.3 / 7.8 | 43.8 / 4.1 |
| `up_duty_fbfast_pct` / `dn_duty_fbfast_pct` | 5.5 / 44.8 | 7.8 / 36.1 | 4.1 / 43.5 |
| `failures` | 0 | 0 | 0 |

The dn figures equal the up figures within 0.01 ps. The gain is the up width minus the dn width, and it follows the lead within 0.5 ps down to ±5 ps, so there is no dead zone. Alignment is the up edge time minus the opposite upb edge time. In the frequency copies the slower side gives reset pulses only. The faster side's level is lower at slow_hot, where the reset is longest, and the sign is right at every corner.

## Open points

- The reset width spreads by about 1.86 from fast_cold to slow_hot, so the margins stay small: 8 ps to 400 ps at slow_hot and 2 ps to 200 ps for the late input's pulse at fast_cold (see "PFD: reset width spread over the corners").
- The full deck was not run again on the final cell with the 7 µm resistor.
- Only the three corners at their own supply and temperature were run. Other supply and temperature pairs and mismatch were not run.

## Presetting the idle state

A loop testbench can start the PFD idle (both outputs low, inputs low) with these presets on the instance:

| Node | Value |
|---|---|
| `xup xdn qbup qbdn` | vdd |
| `upint dnint upbdrive dnbdrive` | 0 |
| `updrive dndrive` | vdd |
| `upres dnres rstdrv rst` | 0 |
| `upresb dnresb rstb` | vdd |
| `clkref clkfb` | the level of `ref` and `fb` |
| `refb fbb` | the opposite level |
