# Bias

The bias block makes the 20 µA currents for the other blocks and the five voltages that the pump, the filter and the monitor use. The currents come from a Vgs/R source with negative feedback, after the Vt/R source of *Phase noise suppression techniques for high frequency synthesizers in 65 nm CMOS* (Qin et al., section 2), mixed with a PTAT current. The voltages come from one rppd string across vdd, so they are fixed shares of the supply and never multiples of a Vgs.

## Current reference

MN1 holds the top of R1 (node `vgs`) at its own Vgs, the follower MN2 closes the loop, and MP3 and MP4 return the current to the drain of MN1. The core runs at about 10 µA with R1 = 32 kΩ of rppd.

Vgs/R alone falls by about 30% from −40 to 105 °C. The old cell relied on the sign-off corners pairing ss with 105 °C and ff with −40 °C, where process and heat cancel, and it missed ±20% at the crossings (see the note on the temperature range). A second loop now adds a PTAT current. MN5 and MN6 (four times wider) run in weak inversion around R2 (26 kΩ), so their current is about n·Vt·ln 4 / R2, near 3 µA. The output diode MSD sums a copy of the core current (MSC, gate on `vgs`) and a copy of the PTAT current (MSPT) at about two to one. Every output is 2.05 times MSD. The two shares are set by `ctatwidth` (width of MSC) and `r2length` (length of R2), both `.param` lines in the cell.

`ib_cp` is built from fingers of the output device: three always on, one switched by `icp0` and two by `icp1`. Each leg has a series pMOS switch (the fixed leg's switch is always on), so all legs see the same drop. The codes give 0.75, 1.0, 1.25 and 1.5 times the unit, and the default code 1 gives 20 µA.

## Voltages

The string is six rppd pieces (w = 2 µm) between vss and the pMOS switch MPS at the top, 24 kΩ in all. Each quarter of vdd is 6 kΩ. The two quarters next to the centre are split at the accept taps.

| Tap | Share of vdd |
|---|---|
| `vref_lo` | 0.25 |
| `vacc_lo` | 0.5 − a |
| centre (`mid_tap`) | 0.5 |
| `vacc_hi` | 0.5 + a |
| `vref_hi` | 0.75 |

The accept half-width a is the `.param accept` line of the cell (0.15 now). The piece lengths are computed from it, with the contact resistance of each end and the on-resistance of MPS taken out, so changing that one line moves both accept taps and nothing else. Values from about 0.03 to 0.22 keep every piece longer than its contacts. The monitor testbench carries the same value as its own `accept` parameter, and the two must be changed together.

`vmid` is the centre tap through a two-stage follower. The hold path must charge the loop filter's C1 from vss at start-up, and the string's 6 kΩ alone would let `vmid` sag by a quarter of the filter's error (see the note on the vmid buffer). The first stage is an nMOS pair (32/2 µm, 20 µA a side, weak inversion) with a pMOS mirror. The second stage is a pMOS common source with a 20 µA nMOS sink. Tail and sink copy MN1 from `vgs`. The buffer is compensated by 4 pF in series with 15 kΩ, and 1 pF on `vmid` keeps about 70° of margin with no load.

## Start-up and enable

With `en` low, `pgate` and `psum` are pulled to vdd, `gate2` and `nb` to vss, MPS opens the string and the buffer's first stage is pulled high, so no output carries current (under 1 nA, 5 nA at ff and 105 °C). The start-up node `sense` is held at vss.

When `en` rises, MSU injects into `gate2` and MSU2 into `nb`, so both loops start. MSP, a half copy of the core current, then lifts `sense` over the weak sink MSN, and the inverter on `sense` turns MSN off. From then on `sense` sits at vdd, neither injector has gate drive and the start-up leg carries under 4 nA. The leg does not re-arm by itself. After a supply collapse with `en` held high, `en` must be taken low and high again.

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `en` | in | high runs the block, low turns every current off |
| `icp0`, `icp1` | in | pump current code, logic levels, default code 1 |
| `ib_cp` | out | 15, 20, 25 or 30 µA for codes 0 to 3 |
| `ib_vco`, `ib_cml`, `ib_buf`, `ib_mon` | out | 20 µA each, sourced from vdd into a diode-connected nMOS (`ib_buf` feeds two buffers) |
| `vmid` | out | 0.5·vdd, buffered, for the pump's hold path and the filter's hold switch |
| `vref_lo`, `vref_hi` | out | 0.25·vdd and 0.75·vdd, loss-of-lock window, gates only |
| `vacc_lo`, `vacc_hi` | out | (0.5 ∓ a)·vdd, start-up accept window, gates only |

## Testbench

`benches/bias.sp` starts the block with `en` through 100 Ω and 40 ps edges and the codes through 1 kΩ. Each current output drives a diode-connected nMOS (2/0.5 µm, two on `ib_buf`), the references drive `cells/vtune_mon.sp`, and `vmid` drives the pump's hold transmission gate into a filter stand-in (0.3 pF, then 18 kΩ to 24 pF). The filter starts empty. The code is 1 until 3 µs and then 0, 2 and 3 for 1 µs each. `en` is low from 6.2 to 6.7 µs to time a restart. After the transient the deck takes `vmid`'s impedance and noise from the operating point with the hold path closed, and sweeps the `ib_cp` pin from 0.4 to 0.75 V. The timing, the hold state and the filter are `.param` values.

Settling is the last exit after `en` rises from 1% around each final current and 3 mV around each final voltage. `t_filter_ns` is the time for the filter node to come within 3 mV of `vmid`, which R1·C1 of the stand-in sets. `p_total_mw` is the whole supply current of the block at code 1, output currents included. `p_core_mw` leaves out the five output currents.

## Results

Schematic figures from `benches/bias.sp`, each at its corner's own models, supply and temperature.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `i_vco_ua` (other 20 µA outputs within 0.1 µA) | 20.03 | 17.95 | 22.45 | 16 to 24 |
| `i_cp_ua`, code 0 | 14.93 | 13.38 | 16.73 | |
| `i_cp_ua`, code 1 | 19.90 | 17.84 | 22.31 | 16 to 24 |
| `i_cp_ua`, code 2 | 24.88 | 22.29 | 27.88 | |
| `i_cp_ua`, code 3 | 29.85 | 26.74 | 33.45 | |
| `vref_lo_share` | 0.2499 | 0.2500 | 0.2499 | 0.25 |
| `vacc_lo_share` | 0.3499 | 0.3498 | 0.3500 | 0.35 |
| `vmid_share` | 0.4992 | 0.4988 | 0.4996 | 0.5 |
| `vacc_hi_share` | 0.6498 | 0.6496 | 0.6502 | 0.65 |
| `vref_hi_share` | 0.7498 | 0.7494 | 0.7503 | 0.75 |
| `t_settle_ns` | 298 | 429 | 214 | 1000 |
| `t_restart_ns` | 181 | 209 | 157 | |
| `p_total_mw` | 0.294 | 0.246 | 0.349 | 0.3 at tt |
| `p_core_mw` | 0.173 | 0.143 | 0.208 | |
| `z_vmid_dc_ohm` | 233 | 359 | 156 | |
| `z_vmid_1m_ohm` | 611 | 1130 | 344 | |
| `vn_vmid_1m_nv` (nV/√Hz) | 16.1 | 21.4 | 12.4 | 20 (aim) |
| `vmid_dip_v` while the filter charges | 0.5986 | 0.5676 | 0.6293 | |
| `t_filter_ns` | 2967 | 4103 | 2199 | |
| `cp_pin_drop_pct` (0.4 to 0.75 V) | 0.89 | 1.07 | 0.86 | |
| `v_node_max_v` (any MOS node) | 1.28 | 1.24 | 1.37 | 1.45 |

The `vmid` noise at 1 MHz splits at tt into 9.7 nV/√Hz from the string and 12.1 nV/√Hz from the buffer's input pair and mirror (noise contributions at the deck's operating point). Its output impedance rises like an inductor above about 300 kHz and is at most 5.7 kΩ (tt) to 6.9 kΩ (fast_cold) up to 100 MHz.

## Process and temperature crossings

The same deck with the models, temperature, supply and passive corner named in each row. The passives are those of the models' corner unless a row says otherwise.

| Models, temperature, supply, passives | `i_vco_ua` | `i_cp_ua` | `vref_lo_share` | `vmid_share` | `vref_hi_share` | `vacc_lo_share` | `vacc_hi_share` | `t_settle_ns` | `vn_vmid_1m_nv` |
|---|---|---|---|---|---|---|---|---|---|
| tt, −40 °C, 1.2 V | 19.81 | 19.65 | 0.2499 | 0.4993 | 0.7500 | 0.3500 | 0.6500 | 267 | 12.9 |
| tt, 105 °C, 1.2 V | 20.16 | 20.06 | 0.2500 | 0.4992 | 0.7497 | 0.3499 | 0.6498 | 337 | 21.1 |
| ss, 105 °C, 1.14 V, bcs | 21.90 | 21.75 | 0.2497 | 0.4984 | 0.7491 | 0.3496 | 0.6492 | 340 | 19.5 |
| ss, −40 °C, 1.26 V, wcs | 19.09 | 18.92 | 0.2500 | 0.4993 | 0.7499 | 0.3500 | 0.6500 | 322 | 13.2 |
| ss, −40 °C, 1.26 V, bcs | 23.22 | 23.02 | 0.2497 | 0.4990 | 0.7498 | 0.3498 | 0.6497 | 224 | 12.2 |
| ff, −40 °C, 1.26 V, wcs | 18.50 | 18.38 | 0.2501 | 0.4998 | 0.7504 | 0.3502 | 0.6503 | 312 | 13.4 |
| ff, 105 °C, 1.14 V, bcs | 20.92 | 20.83 | 0.2499 | 0.4994 | 0.7499 | 0.3499 | 0.6499 | 271 | 21.1 |
| ff, 105 °C, 1.14 V, wcs | 17.18 | 17.12 | 0.2502 | 0.4996 | 0.7500 | 0.3501 | 0.6501 | 391 | 23.9 |

Every voltage is within 0.2% of its share at every point, and every 20 µA output is within −14% and +16%. The highest MOS node is 1.39 V (ss, −40 °C, 1.26 V).

## Internal nodes

Operating points for `.ic` presets in a loop testbench, from the deck's own operating point at tt (en high, hold path closed). A preset must put `sense` and `startsrc` at vdd and `senseb` at vss, or the start-up leg fires once more.

| Node | tt |
|---|---|
| `pgate` | 0.617 |
| `gate2` | 0.704 |
| `vgs` | 0.314 |
| `psum` | 0.618 |
| `nb` | 0.210 |
| `pptat` | 0.687 |
| `buf_tail` | 0.297 |
| `buf_a`, `buf_o1` | 0.620, 0.598 |
| `rs2` | 0.055 |
| `vmid`, `mid_tap` | 0.599, 0.600 |
| `sense`, `startsrc` | vdd |
| `senseb`, `enb` | 0 |

## Limitations

- The `vmid` noise at 1 MHz is 21 to 24 nV/√Hz at 105 °C, above the 20 nV/√Hz aim. The buffer's mirror and pair give about two thirds of it. More buffer current would lower it, but the block is at 0.294 mW of its 0.3 mW at tt.
- Mismatch was not simulated. The buffer's input pair sets the offset of `vmid` alone, and the string's pieces set the shares.
- The output currents spread from −14% to +16% over the points above, so the limit of ±20% has little margin at the passives-against-transistors points.
- With `en` low at ff and 105 °C the block leaks 2.1 µA, mostly through MN6.
