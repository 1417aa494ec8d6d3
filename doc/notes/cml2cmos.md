# cml2cmos

The converter takes one CML pair of the /2 divider and gives a rail-to-rail clock pair for the lane tree. Two instances are placed, one on I and one on Q, sharing `ib_buf` at 10 µA each.

The input pair is AC-coupled by 100 fF MIM caps, so the divider's common mode (0.6 to 1.0 V) does not enter. Its gates are biased at 0.65 of the supply from an rppd divider through 20 kΩ. The pair itself is two 8 µm nMOS on a 240 µA tail that mirrors `ib_buf` 24:1, with 4 kΩ rppd loads, and gains about 2.3 per side at slow_hot. It is needed because self-biased inverters alone gain too little at slow_hot (see `cml2cmos-gain.md`).

The pair drives a second 100 fF coupling into the inverter chain. The first inverter is held at its trip point by a 40 kΩ feedback resistor. Two more unit inverters follow at fanout 1, then a three-unit predriver and a six-unit driver for the 150 fF load. A unit is 1.5 µm nMOS and 2.7 µm pMOS at 0.13 µm, and every inverter is built from the same fingers, so all trip points match the self-biased one and the crossings stay centred. The 2.7 µm pMOS brings the trip point closer to half the supply. On an earlier chain without the pair it took about 2% of duty error off slow_hot. The p and n chains are exact mirrors, so `out` and `outb` stay half a period apart without a cross-coupled pair (see `cml2cmos-latch.md`). The pair and the chain invert six times, so `out` is taken from the `an` side and follows `inp`.

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `inp`, `inn` | in | CML pair, 0.4 V pp differential or more at slow_hot, common mode 0.6 to 1.0 V |
| `ib_buf` | in | 10 µA sunk into a 1 µm by 0.5 µm diode, pin at 0.43 to 0.50 V |
| `out`, `outb` | out | CMOS clock pair, `out` in phase with `inp`, 150 fF each |

## Internal nodes

Operating points from `.op` with both inputs at 0.8 V and 10 µA into `ib_buf`. Every inverter node sits at the trip point at `.op`, so a loop testbench can start from `.op` without presets. The self-bias nodes then need about 15 ns at slow_hot before the duty cycle settles to its final value.

| Node | tt | slow_hot | fast_cold |
|---|---|---|---|
| `ib_buf` | 0.462 | 0.496 | 0.428 |
| `bias`, `gatep`, `gaten` | 0.778 | 0.739 | 0.817 |
| `tail` | 0.187 | 0.148 | 0.240 |
| `ampp`, `ampn` | 0.666 | 0.619 | 0.760 |
| `ap` to `ep`, `an` to `en` | 0.609 | 0.574 | 0.645 |

## Results

Schematic figures from `benches/cml2cmos.sp`, each at its corner's own supply and temperature. The testbench drives the I and Q pairs from sine sources behind 200 Ω at 3.2 GHz, 0.8 V common mode and 0.4 V pp differential, with Q a quarter period behind. Each output carries 150 fF, and the I `out` carries 5 fF more for the TSPC clock. Figures are taken over ten cycles from 20 ns.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `duty_pct` (I `out`) | 49.06 | 52.14 | 50.44 | 47 to 53 |
| `duty_err_pct` (worst of the four outputs) | 0.94 | 2.17 | 0.46 | 3 |
| `skew_ps` | -0.94 | -0.58 | -0.69 | 5 |
| `tpd_ps` (rising) | 274 | 342 | 214 | |
| `rise_ps` (20 to 80%) | 53 | 76 | 37 | |
| `fall_ps` (80 to 20%) | 46 | 68 | 34 | |
| `p_mw` (I, loads included) | 2.98 | 2.26 | 3.45 | 3 at tt |
| `cin_ff` (at 3.2 GHz) | 13.6 | 13.5 | 13.6 | about 10 |

The skew comes from identical instances, so it shows only the 5 fF TSPC load. Mismatch was not simulated. The delay is taken between a quarter and five quarters of a period after the input crossing, because a steady clock cannot tell whole periods apart.

## Limitations

- At the low end of the divider swing the cell fails at slow_hot. `benches/cml2cmos_low.sp` (0.3 V pp differential, 0.6 V common mode) gives `duty_pct = 49.39` at tt but no output at slow_hot.
- The tail follows `ib_buf`. With 8.8 µA, half the bias block's slow_hot output, `benches/cml2cmos_lowbias.sp` at slow_hot gives `duty_pct = 54.83`, outside 50 ± 3%.
- The input capacitance is 13.6 fF against the 10 fF asked for. Most of it is the pair's Miller capacitance, and a narrower pair loses the gain that slow_hot needs.
- The tt power is at the 3 mW budget. The loads alone take 1.43 mW.
- Every node is driven between the rails, and the coupled gates swing only a few hundred mV around mid-supply (0.74 to 0.90 V at the input pair gate at fast_cold), so no device should see more than about 1.26 V. This was not measured device by device.
- Not run: the crossings (slow and cold, fast and hot at low supply), a 1.0 V input common mode, and mismatch.
