# Crossings: each block's deck at slow_cold and fast_hot

The locked corners pair slow transistors with heat and fast transistors with cold. The supply and temperature ranges also allow the two crossings below, and `benches/corner.py` serves them as design corners. The passives go against the transistors at both.

| Corner | Models | vdd | Temperature | rppd, MIM | HBT | `coilq` |
|---|---|---|---|---|---|---|
| `slow_cold` | ss | 1.14 V | −40 °C | bcs | wcs | 10 |
| `fast_hot` | ff | 1.14 V | 105 °C | wcs | bcs | 12 |

`make -j2 crossings` runs every block's own design deck (`benches/BLOCK.sp`, through `benches/run_deck.sh`) once at each crossing, two decks at a time, outside CI. Each run has its own folder `build/run/crossings/CORNER/BLOCK` that holds `run.log`, the figures the deck prints (`figures.log`), its exit status (`status`) and its CPU seconds (`cpu_s`). A deck that fails to run, or whose log shows an aborted analysis, is marked in its `status` and the other decks still run. The target exits non-zero at the end if any deck failed. We ran tt the same way (`make crossings CROSSINGS=tt`, folders `build/run/crossings/tt/BLOCK`) so that each figure has its typical value beside it from the same decks and cells.

Every figure here is from a schematic. The `vco_core` deck simulates `cells/vco_core.sp` and not the extracted core, and `lpf` loads `vtune` with the same schematic core. We ran the `vco_core` deck at its defaults, which are its shortest meaningful setting: band 7, vtune 0.6 V, pairs `m0` to `m7`, the bias cell's own current, the small-signal loop gain and one 7 ns transient, with `table`, `kvco`, `startup` and `push` off. Its bank was sized on the extracted tank, so the schematic core runs far above 6.4 GHz (7.40 GHz at tt in band 7). Its frequencies tell us nothing about band coverage at the crossings.

## Result

Every one of the 20 decks ran to the end with exit status 0 and no aborted analysis, and so did the ten tt runs. The blocks miss their budget in five places:

| Block | Corner | Figure | Value | Budget |
|---|---|---|---|---|
| `cml2cmos` | slow_cold | duty of `out` from 0.4 V pp at 3.2 GHz, 10 µA | 94.4%, outputs never fall below 20% of vdd | 50 ± 3% |
| `cml2cmos` | slow_cold | same input at 8.8 µA, and 0.3 V pp at 0.6 V | no output edge (deck `failures` = 85) | 50 ± 3% |
| `div16_tspc` | slow_cold | `ok_chain_7g2`, the lane clock from a 7.2 GHz tank through `div2_cml` and `cml2cmos` | 0, no divided output (`failures` = 6) | 1 |
| `lpf` | slow_cold | `hold_noise_nv` at `vtune`, 1 MHz | 5.41 nV/√Hz | 4 nV/√Hz |
| `vtune_mon` | both | static hysteresis | 8.1 to 8.5 mV (slow_cold), 11.1 to 11.4 mV (fast_hot) | 10 mV |

The `bias` deck's `vmid` noise at fast_hot (23.9 nV/√Hz against the 20 nV/√Hz aim) is the 105 °C case already open as `vmid_noise_hot`. One figure had no value. At slow_cold the `bias` deck's filter stand-in did not come within 3 mV of `vmid` by 5.9 µs, so `t_filter_ns` prints the sentinel (−1E+09). That figure has no budget, but the same pump hold gate charges the real C1 at start-up.

None of these has been mended or traced to its device, and cells and decks are unchanged. Both slow_cold figures around `vmid` involve transmission gates that pass about 0.57 V, where each device has only about that much gate drive, and ss at −40 °C has the highest thresholds. That is the likely cause, but we have not checked it.

## Lane buffer and lane chain at slow_cold

Two diagnostic copies ran at slow_cold in folders of their own, each made from its deck with `sed` (the copies are in `build/run/crossings/diag`):

- `cml2cmos` with `vamp=0.21` (0.84 V pp differential, the swing that `div2_cml` gives at slow_cold), folder `build/run/crossings/slow_cold/cml2cmos_vamp0p21`. The duty was 49.8% at 10 µA and 50.0% at 8.8 µA, worst output 0.22% and 0.26% off 50%, skew 0.01 ps. The 0.3 V pp case at 0.6 V still gave no output.
- `div16_tspc` with only the two chain cases and the bias cell's own slow_cold currents (20.2 µA into `ib_cml`, 10.1 µA into each `ib_buf`, in place of the 17.6 µA and 8.8 µA that the deck picks for a 1.14 V supply), folder `build/run/crossings/slow_cold/div16_tspc_chain_own_bias`. `ok_chain_5g8` was 1 with 50.3% lane duty. `ok_chain_7g2` was still 0, with no divided output.

So at slow_cold the converter works at 3.2 GHz from the divider's real swing but not from the 0.4 V pp that its port table promises, and at 3.6 GHz the chain gives the divider no clock it can count, even with the right bias. The divider itself passes its 4.0 GHz and slow-ramp cases at slow_cold, so the lane clock is the likely fault. The deck measures the lane clock only from the first divided edge, so it has no valid lane figures for this case. No chain case runs between 2.9 and 3.6 GHz. The 7.2 GHz case is the deck's upper margin, and the drawn core's bands reach 6.6 to 6.8 GHz at the locked corners, so whether any band presents so fast a lane clock at slow_cold is not known until the extracted core runs there. We have not probed the chain's nodes.

## Figures by block

Schematic figures. A bold value misses its budget. The budget column gives the architecture's figure, or a block note's working limit where that note is named.

### bias

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| `i_cp_ua`, code 1 | 19.90 | 19.97 | 17.12 | 16 to 24 |
| `i_vco_ua` (`i_cml_ua`, `i_buf_ua`, `i_mon_ua` within 0.05) | 20.03 | 20.19 | 17.18 | 16 to 24 |
| `i_cp_ua`, codes 0, 2, 3 | 14.93, 24.88, 29.85 | 14.98, 24.96, 29.95 | 12.85, 21.38, 25.65 | |
| `vref_lo_share`, `vacc_lo_share` | 0.2499, 0.3499 | 0.2497, 0.3497 | 0.2502, 0.3501 | 0.25, 0.35 |
| `vmid_share` | 0.4992 | 0.4987 | 0.4996 | 0.5 |
| `vacc_hi_share`, `vref_hi_share` | 0.6498, 0.7498 | 0.6495, 0.7495 | 0.6501, 0.7500 | 0.65, 0.75 |
| `t_settle_ns` | 298 | 232 | 391 | 1000 |
| `t_restart_ns` | 181 | 144 | 230 | |
| `t_filter_ns` | 2967 | no value | 3208 | |
| `p_total_mw` | 0.294 | 0.306 | 0.218 | 0.3 at tt |
| `vn_vmid_1m_nv` | 16.1 | 12.4 | **23.9** | 20 (aim) |
| `z_vmid_1m_ohm` | 611 | 342 | 1526 | |
| `cp_pin_drop_pct` | 0.89 | 0.82 | 1.37 | |
| `v_node_max_v`, `v_node_min_v` | 1.283, −0.118 | 1.265, −0.128 | 1.183, −0.065 | 1.45 |
| `i_supply_off_na` (en low) | 46 | 0.65 | 2036 | |

### pfd

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| `reset_ps` (aligned) | 285.0 | 359.8 | 271.1 | 200 to 400 |
| `late_min_ps` | 272.6 | 342.7 | 259.7 | 200 to 400 |
| `reset_pump_ps` | 285.5 | 360.4 | 271.7 | 200 to 400 |
| `skew_ps`, `skew_lead50_ps`, `skew_pump_ps` | 0.0, 0.45, 0.0 | 0.0, 0.49, 0.0 | 0.0, 0.47, 0.0 | 5 |
| `gain_lead50_ps`, `gain_lead5_ps` | 49.63, 4.96 | 49.61, 4.97 | 49.61, 4.95 | |
| `align_up_rise_ps`, `align_up_fall_ps` | −1.36, 3.68 | −0.11, −0.05 | −0.73, 5.05 | |
| `loop_ps` | 307 | 397 | 286 | |
| `up_duty_reffast_pct`, `dn_duty_reffast_pct` | 45.1, 5.5 | 46.2, 7.0 | 45.0, 5.3 | |
| `p_mw` | 0.071 | 0.063 | 0.067 | 0.4 at tt |
| `vpeak_v` | 1.335 | 1.313 | 1.248 | 1.45 |
| `failures` | 0 | 0 | 0 | 0 |

### cp

The deck feeds an ideal 20 µA into `ib_cp`. The bias cell gives 17.1 µA at fast_hot, so if the pump scales with its pin current, its current there is about 14% below the figures here. The matching figures are ratios and hold either way.

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| `i_up_ua` at 0.25 / 0.5 / 0.75·vdd | 283.0 / 299.6 / 302.5 | 275.0 / 287.4 / 289.0 | 280.6 / 302.1 / 305.8 | 300 at trim 1, tt |
| `i_dn_ua` at 0.25 / 0.5 / 0.75·vdd | 283.7 / 299.8 / 302.2 | 276.2 / 287.6 / 289.2 | 281.2 / 302.3 / 305.8 | |
| `mismatch_pct_worst` | 0.24 | 0.44 | 0.21 | 2 |
| `leak_na`, largest of the three | 0.018 | 0.004 | 0.53 | 10 at 105 °C |
| `dump_one_sided_mv_worst` | 21.1 | 21.2 | 45.6 | |
| `q_net_fc` at 0.25 / 0.5 / 0.75·vdd | −1.08 / −1.15 / −0.51 | −0.46 / −1.61 / −0.49 | −2.08 / −1.73 / −2.11 | |
| `hold_dev_mv`, worst | 0.18 | 0.22 | 0.10 | |
| `p_mw` at 0.5·vdd | 0.559 | 0.485 | 0.561 | 0.9 at tt |
| `c_out_ff` | 94.3 | 96.9 | 98.3 | |
| `vr_offset_mv`, `dump_ring_mv` | −3.8, 0.81 | −8.1, 4.75 | −0.15, 0.14 | |
| `v_node_max_v`, `v_node_min_v`, worst | 1.303, −0.060 | 1.260, −0.074 | 1.223, −0.052 | 1.45 |

At slow_cold the dump buffer still rings 4.75 mV peak to peak from 25 to 40 ns after the step, about six times its tt figure, and its replica sits 8.1 mV off `out`. No budget covers either.

### lpf

Loop gain with the deck's fixed Icp of 300 µA and Kvco of 250 MHz/V. The loop's own bandwidth rows are judged by the blocks bench at both Kvco ends of each band.

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| `bw_mhz` | 4.63 | 4.22 | 4.94 | 3 to 7 |
| `pm_deg` | 56.4 | 55.0 | 52.2 | 50 |
| `c_pump_ff`, `c_vtune_loads_ff` | 99.8, 336.5 | 101.8, 308.2 | 103.9, 380.6 | |
| `c_filter_in_ff`, `c_filter_vtune_ff` | 532.7, 47.1 | 482.6, 51.5 | 581.5, 47.5 | |
| `c_seen_ff` | 1026 | 954 | 1124 | C1 about 40 times this |
| `hold_noise_nv` at 1 MHz | 2.50 | **5.41** | 2.25 | 4 (note "lpf: hold noise") |

C1 has been about 21 times the capacitance seen since C2 went in, as the design review records, and the crossings move `c_seen_ff` by −7% and +9% from tt.

### vco_core (schematic core)

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| `ib_vco_ua` (bias cell's own) | 20.01 | 20.17 | 17.15 | |
| `loop_gain`, band 7, 0.6 V | 5.15 | 5.12 | 4.19 | 2.5 at slow_hot |
| `rp_diff_ohm` | 923 | 890 | 916 | |
| `f_b7_v0p6_ghz` | 7.397 | 7.738 | 7.186 | |
| `amp_b7_v0p6_v` (peak, differential) | 1.237 | 1.227 | 1.059 | |
| `i_b7_v0p6_ma` | 2.93 | 2.73 | 2.62 | about 3 |
| `c_vtune` at 0.3 / 0.6 / 0.9 V, fF | 378 / 298 / 155 | 358 / 264 / 137 | 402 / 321 / 194 | |
| `vpk_max_v` (largest class: pairs) | 1.279 | 1.276 | 1.194 | 1.45 |

### div2_cml

The deck feeds an ideal 20 µA, and its 16 µA cases cover the 17.2 µA that the bias cell gives at fast_hot.

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| `ok`, `fout_ghz` (6.4 GHz, 0.35 V) | 1, 3.200 | 1, 3.200 | 1, 3.200 | 1 |
| `iq_phase_deg` | 89.96 | 89.97 | 89.89 | 90 |
| `swing_mv` | 1002 | 840 | 976 | |
| `ok_5p5` (swing, mV) | 1 (942) | 1 (780) | 1 (946) | 1 |
| `ok_7p5` (swing, mV) | 1 (898) | 1 (765) | 1 (846) | 1 |
| `min_amp_5p5_v`, `min_amp_7p5_v` | 0.15, 0.05 | 0.15, 0.05 | 0.10, 0.05 | |
| `ok_ib16_*`, `ok_ib24_*`, `ok_big` | all 1 | all 1 | all 1 | 1 |
| `f_free_ghz` | 3.802 | 4.004 | 3.473 | printed |
| `cin_ff` | 15.1 | 14.4 | 15.8 | |
| `i_ma`, `p_mw` | 1.876, 2.252 | 1.684, 1.920 | 1.782, 2.031 | 3.6 mW at tt |
| `vds_data_max_v` | 0.954 | 0.967 | 0.882 | 1.45 |
| `failures` | 0 | 0 | 0 | 0 |

### cml2cmos

The nominal case is 0.4 V pp differential at 3.2 GHz with 10 µA into `ib_buf`. The bias cell gives 10.1 µA a buffer at slow_cold and 8.6 µA at fast_hot. The `_lowbias` case has 8.8 µA, and the `_low` case has 8.8 µA with 0.3 V pp at 0.6 V common mode.

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| `duty_pct` | 48.32 | **94.36** | 50.24 | 47 to 53 |
| `duty_err_pct` (worst of four outputs) | 1.68 | **44.36** | 0.30 | 3 |
| `duty_err_lowbias_pct` | 1.70 | **50, no edges** | 0.22 | 3 |
| `duty_err_low_pct` | 1.60 | **50, no edges** | 0.15 | 3 at 0.4 V pp and up |
| `skew_ps` | −0.01 | −0.01 | 0.01 | 5 |
| `tpd_ps` | 323 | 332 | 302 | |
| `rise_ps`, `fall_ps` | 56.8, 46.8 | **no 20% crossing** | 51.4, 47.1 | |
| `p_mw` | **3.12** | 1.79 | 2.92 | 3 at tt |
| `cin_ff` | 8.65 | 8.48 | 8.67 | 10 |
| `vpeak_v` | 1.251 | 1.205 | 1.179 | 1.45 |
| `failures` | 0 | **85** | 0 | 0 |

The tt power is the miss already open as `cml2cmos_power`.

### div16_tspc

At a 1.14 V supply the deck runs all ten cases, with the lane chain at 17.6 µA and 8.8 µA. At tt it runs eight and leaves out the chain.

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| `ok_3g2`, `fout_3g2_mhz`, `duty_3g2_pct` | 1, 200, 48.9 | 1, 200, 48.6 | 1, 200, 49.0 | 1, 200 |
| `ok_4g` | 1 | 1 | 1 | 1 at slow_hot |
| `ok_3g6`, `ok_0g5`, `ok_lane46`, `ok_lane54` | 1, 1, 1, 1 | 1, 1, 1, 1 | 1, 1, 1, 1 | 1 |
| `ok_preset_ic_low`, `ok_preset_ic_high` | 1, 1 | 1, 1 | 1, 1 | 1 |
| `rst_hold_ok`, `trst_to_out_ps` | 1, 218 | 1, 292 | 1, 197 | 1 |
| `ok_chain_5g8`, `lane_duty_chain_5g8_pct` | not run | 1, 49.8 | 1, 50.4 | 1 |
| `ok_chain_7g2`, `lane_duty_chain_7g2_pct` | not run | **0**, no valid value | 1, 50.2 | 1 |
| `tck_to_out_ps` | 675 | 895 | 626 | |
| `p_mw`, `p_held_mw` at 3.2 GHz | 0.520, 0.223 | 0.451, 0.196 | 0.487, 0.207 | 1.2 |
| `cin_ck_ff` | 4.03 | 3.85 | 4.17 | |
| `vpair_*_v`, largest of the cases | 1.399 | 1.372 | 1.301 | 1.45 |
| `failures` | 0 | **6** | 0 | 0 |

### div2_clk

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| `fout_mhz` | 100 | 100 | 100 | 100 |
| `duty_pct` | 49.8 | 49.7 | 49.8 | |
| `tck_to_out_ps` | 268 | 360 | 256 | |
| `out_reset_v` | 0.001 | 0.001 | 0.001 | |
| `p_mw` | 0.010 | 0.009 | 0.010 | 0.15 |
| `failures` | 0 | 0 | 0 | 0 |

### vtune_mon

`cin_ff` is the four comparator inputs on `vtune` together.

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| `trip_lo_share`, `trip_alo_share` | 0.2504, 0.3506 | 0.2484, 0.3488 | 0.2535, 0.3534 | 0.25, 0.35 |
| `trip_ahi_share`, `trip_hi_share` | 0.6500, 0.7501 | 0.6507, 0.7510 | 0.6485, 0.7483 | 0.65, 0.75 |
| `hyst_lo_mv`, `hyst_alo_mv` | 10.3, 10.1 | **8.5**, **8.1** | **11.2**, **11.1** | 10 |
| `hyst_ahi_mv`, `hyst_hi_mv` | 9.8, 9.9 | **8.2**, **8.4** | **11.2**, **11.4** | 10 |
| largest offset, mV | 0.8 | 1.7 | 3.8 | |
| `cin_ff` | 19.9 | 19.9 | 21.3 | 20 each input |
| `p_mw` | 0.088 | 0.073 | 0.082 | 0.2 |
| `kick_tune_fc`, `kick_ref_fc` | 0.027, 0.14 | 0.016, 0.12 | 0.023, 0.14 | |

Every output switched exactly once each way, and the outputs reached both rails, at all three corners. No tolerance is set on the 10 mV, and the spread stays open as `vtune_mon_hysteresis`.

## CPU time

One ngspice thread a deck, two decks at a time. Other simulations filled the remaining cores of the machine throughout.

| Deck | tt | slow_cold | fast_hot |
|---|---|---|---|
| bias | 9.9 s | 12.7 s | 11.0 s |
| pfd | 239.7 s | 259.1 s | 307.8 s |
| cp | 141.6 s | 131.0 s | 129.1 s |
| lpf | 19.2 s | 42.6 s | 27.9 s |
| vco_core | 19.2 s | 20.8 s | 18.4 s |
| div2_cml | 227.2 s | 232.3 s | 228.4 s |
| cml2cmos | 168.2 s | 131.8 s | 138.0 s |
| div16_tspc | 469.7 s (8 cases) | 632.5 s | 689.2 s |
| div2_clk | 3.9 s | 3.1 s | 2.7 s |
| vtune_mon | 63.7 s | 63.9 s | 60.7 s |
| Total | 1362 s | 1530 s | 1613 s |

Both crossings took about 33 minutes of wall time with `make -j2 crossings`, and `div16_tspc` set the end. The two diagnostic copies took 112.6 s (`cml2cmos`, three cases) and 214.1 s (`div16_tspc`, two chain cases).
