# pfd: phase-frequency detector

## Design

The PFD is the usual pair of D flip-flops with D tied high and a common reset, built in `cells/pfd.sp` from sg13_lv devices only. Each input goes through two inverters (`refb`, `clkref` and `fbb`, `clkfb`), so the flip-flop clock is in phase with the pin.

Each flip-flop is one dynamic TSPC stage. While the clock is low, `xup` is precharged by a single 0.3 µm pMOS. On the rising edge the clock nMOS and `xup` discharge `qbup`, and `upint` rises. The reset nMOS (1.5 µm) pulls `xup` low, which turns on the 1.5 µm pMOS that restores `qbup`. There is no reset device in series with the precharge pMOS, so when reset and a low clock overlap (only at phase errors above about 2.2 ns) the small precharge pMOS loses to the reset nMOS for that time.

`upint` feeds the output split. The true leg is an inverter and the complement leg is an always-on pass gate sized to the same delay, and a weak cross-coupled pair between `updrive` and `upbdrive` pulls the two crossings together. Equal 1/2 µm inverters drive `up` and `upb`. The dn side is an exact copy.

The reset AND is fed by its own inverters on `qbup` and `qbdn` (`upres`, `dnres`), so the load that changes with the other side never sits on the timing path. It is a pass-gate NAND built twice with up and dn swapped, with two parallel pull-ups, so no node in it is ever left floating. Its output `rstb` drives an inverter, a 3.6 kΩ rppd and 13.5 fF of MIM, and the RC node is the reset net `rst` itself, which drives the two reset nMOS gates. The loop therefore ends near the nMOS threshold and not at a logic gate fed by a slow ramp (see `pfd-reset-spread.md`).

The reset width is the loop from `qbup` falling to `qbup` rising. At tt it splits into 49 ps for `upres`, 65 ps for the NAND, 27 ps for the RC driver, 120 ps from the driver to `xup` falling (RC plus threshold) and 44 ps to restore `qbup`, 305 ps in all (`benches/pfd_loop.sp`, which prints these as `stage_*_ps` and `loop_ps`). The output pulse is about 20 ps shorter than the loop, because `up` falls faster than it rises.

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

`benches/pfd.sp` runs six copies of the PFD in one transient, each with its own ref and fb sources behind 100 Ω with 40 ps edges (fb is a repeating PWL). Five copies differ in the ref lead (0, +50, -50, +5, -5 ps) and load every output with 5 fF plus a 3 fF `cparasitic` wire. The sixth has aligned inputs and the gate sizes of the switch drivers in `cells/cp.sp` as its loads. The aligned copy has its own supply for `p_mw`. Edges are taken in the fourth reference cycle at vdd/2, and `failures` counts measurements that did not trigger.

`vpeak_v` is the largest excursion of any internal node or output above vss, or below vdd, in the 0 and ±50 ps copies. It bounds every terminal pair with one terminal on a rail. It does not cover a pair of two internal nodes that move apart at the same moment.

## Results

Schematic figures with wire loads as `cparasitic`, no layout.

| Figure | Deck | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| `reset_ps` (aligned) | `pfd.sp` | 283 | 390 | 210 |
| `skew_ps` (aligned) | `pfd.sp` | 0.0 | 0.0 | 0.0 |
| `skew_lead50_ps` / `skew_lag50_ps` | `pfd.sp` | 0.46 / -0.46 | 0.48 / -0.49 | 0.36 / -0.36 |
| `up_ps_lead50` / `dn_ps_lead50` | `pfd.sp` | 321 / 271 | 423 / 373 | 250 / 201 |
| `up_ps_lag50` / `dn_ps_lag50` | `pfd.sp` | 271 / 321 | 373 / 423 | 201 / 250 |
| `gain_lead50_ps` / `gain_lag50_ps` | `pfd.sp` | 49.6 / -49.6 | 49.6 / -49.6 | 49.7 / -49.7 |
| `gain_lead5_ps` / `gain_lag5_ps` | `pfd.sp` | 4.97 / -4.97 | 4.97 / -4.97 | 4.94 / -4.94 |
| `align_up_rise_ps` / `align_up_fall_ps` | `pfd.sp` | 0.46 / 0.02 | 3.09 / -2.14 | 0.11 / 0.31 |
| `align_pump_up_rise_ps` / `align_pump_up_fall_ps` | `pfd.sp` | -1.68 / -3.11 | 0.42 / -6.24 | -1.74 / -2.00 |
| `reset_pump_ps` | `pfd.sp` | 284 | 391 | 210 |
| `p_mw` (locked, aligned) | `pfd.sp` | 0.070 | 0.063 | 0.078 |
| `vpeak_v` | `pfd.sp` | 1.33 | 1.27 | 1.40 |

The dn figures equal the up figures within 0.01 ps. The gain is the up width minus the dn width, and it follows the lead within 0.5 ps down to ±5 ps, so there is no dead zone. Alignment is the up edge time minus the opposite upb edge time.

## Frequency detection

`benches/pfd_freq.sp` runs one copy with ref at 233 MHz against fb at 200 MHz and one with the reverse, for 40 ns, so the phase error sweeps through a whole period and reset overlaps a low clock on the way. It prints the mean level of each output as a percentage of vdd.

| Figure | Deck | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| `up_duty_reffast_pct` / `dn_duty_reffast_pct` | `pfd_freq.sp` | 45.1 / 5.5 | 36.4 / 7.8 | 43.8 / 4.1 |
| `up_duty_fbfast_pct` / `dn_duty_fbfast_pct` | `pfd_freq.sp` | 5.5 / 44.8 | 7.8 / 36.1 | 4.1 / 43.5 |

At tt the dn level of the first copy is what one 283 ps reset pulse in each of the 7.8 fb cycles gives, so in this run the slower side produced reset pulses only. The faster side's level is lower at slow_hot, where the reset is longest, and the sign is right at every corner. We did not look into the cause of the lower level.

## Open points

- The reset width spreads by 1.86 from fast_cold to slow_hot, so the margins are small: 10 ps at slow_hot and 10 ps at fast_cold. The pulse of the late input when the inputs are apart by more than about 15 ps is 12 ps shorter than the aligned width, which is 201 ps at fast_cold. The gate stages of the loop (185 ps at tt on `pfd_loop.sp`) still spread by about 2. A longer RC with fewer gate stages in the loop would widen the margins.
- With the switch drivers of `cells/cp.sp` as loads, `upb` and `dnb` carry about 25% more gate than `up` and `dn`. At slow_hot `upb` then rises 6.2 ps after `up` falls. A dummy gate on `up` and `dn` in the pump, or larger output drivers here, would close this.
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
