# cml2cmos

The converter takes one CML pair of the /2 divider and gives a rail-to-rail clock pair for the lane tree. Two instances are placed, one on I and one on Q, and their `ib_buf` diodes share the bias cell's pin, so each takes half of it (10 µA at tt, 8.8 µA at slow_hot and 11.1 µA at fast_cold).

The inputs are AC-coupled by 100 fF MIM caps, so the divider's common mode (0.6 to 1.0 V) does not enter. A 4 µm input pair on a 120 µA tail comes first, biased at 0.65 of the supply through 20 kΩ, and keeps the load on the divider near 9 fF. Its 7 kΩ loads set the gates of the second pair, two 8 µm nMOS on a 240 µA tail with 4 kΩ loads, near 0.65 of the supply as well. Both tails mirror `ib_buf` (12:1 and 24:1). The two pairs are needed because self-biased inverters alone gain too little at slow_hot (see "cml2cmos: too little gain at slow_hot"), and a single pair could not give both the gain and a small input load (see "cml2cmos: duty, small input and input load at slow_hot").

The second pair drives a 100 fF coupling into the inverter chain. The first inverter is held at its trip point by a 40 kΩ feedback resistor. Two more unit inverters follow at fanout 1, then a three-unit predriver and a six-unit driver for the 150 fF load. A unit is 1.5 µm nMOS and 2.55 µm pMOS at 0.13 µm, and every inverter is built from the same fingers, so all trip points match the self-biased one. The 1.7 ratio centres the duty between tt and slow_hot. The p and n chains are exact mirrors, so `out` and `outb` stay half a period apart without a cross-coupled pair (see "cml2cmos: cross-coupled pair latched"). The input pair's drains are crossed, and the second pair and the chain invert six times, so `out` is taken from the `an` side and follows `inp`.

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `inp`, `inn` | in | CML pair, 0.4 V pp differential or more, common mode 0.6 to 1.0 V, about 9 fF each |
| `ib_buf` | in | 10 µA sunk into a 1 µm by 0.5 µm diode, pin near 0.5 V |
| `out`, `outb` | out | CMOS clock pair, `out` in phase with `inp`, 150 fF each |

## Testbench

`benches/cml2cmos.sp` drives the I and Q converters from sine sources behind 200 Ω (the divider's load resistor) at 3.2 GHz, with Q a quarter period behind. Every output carries 150 fF. The I `out` also clocks a working `div16_tspc` and the Q `out` a `div16_tspc` held in reset, each with 5 fF of wire. A third converter, driven differentially by AC sources at the input common mode, gives the input capacitance. Figures are taken over ten cycles after 20 ns, because the self-bias nodes take about 15 ns to settle at slow_hot. The operating point needs a 1 Tohm shunt on every node (`rshunt`) to converge with the feedback divider's clock at mid-rail.

| Parameter | Default | Use |
|---|---|---|
| `freq` | 3.2g | input frequency |
| `vcm`, `vamp` | 0.8, 0.1 | input common mode and amplitude per side (0.4 V pp differential) |
| `rsrc` | 200 | source resistance per side |
| `ib` | 10u | current into each `ib_buf` pin |
| `cload`, `cwire` | 150f, 5f | lane load on every output, wire on the divider inputs |
| `low_vamp`, `low_vcm`, `low_ib` | 0.075, 0.6, 8.8u | the `_lowbias` and `_low` cases |
| `tsettle`, `ncycles` | 20n, 10 | start and length of the measurement |

The deck runs three cases in turn. The nominal case uses the parameters as set, `_lowbias` sets `ib` to `low_ib`, and `_low` also sets the input to `low_vamp` at `low_vcm` (0.3 V pp differential at 0.6 V). At slow_hot the `_lowbias` case is the buffer's real operating point.

## Results

Schematic figures from `benches/cml2cmos.sp`, each at its corner's own supply and temperature.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `duty_pct` (I `out`, 10 µA) | 48.32 | 48.06 | 50.05 | 47 to 53 |
| `duty_err_pct` (worst of four outputs, 10 µA) | 1.68 | 1.94 | 0.09 | 3 |
| `duty_lowbias_pct` (8.8 µA) | 48.30 | 49.35 | 50.12 | 47 to 53 |
| `duty_err_lowbias_pct` | 1.70 | 0.65 | 0.16 | 3 |
| `skew_ps` | -0.01 | -0.01 | 0.00 | 5 |
| `tpd_ps` (rising, modulo one period) | 323 | 86.6 | 261 | |
| `rise_ps` / `fall_ps` (20 to 80%) | 56.8 / 46.8 | 79.9 / 69.1 | 39.4 / 34.4 | |
| `p_mw` (I, lane loads included) | 3.12 | 2.37 | 3.60 | 3 at tt |
| `cin_ff` (3.2 GHz, differential drive) | 8.65 | 8.28 | 8.96 | 10 |
| `vpeak_v` (largest node excursion against the opposite rail) | 1.25 | 1.19 | 1.31 | 1.45 |
| `duty_low_pct` (0.3 V pp, 0.6 V, 8.8 µA) | 48.40 | 79.6 | 50.03 | 47 to 53 at 0.4 V pp and up |

The `_lowbias` and `_low` cases run with 8.8 µA at every corner, which is the real current only at slow_hot. The skew comes from identical instances, so it shows only the load difference between the working divider and the one in reset. Mismatch was not simulated. `tpd_ps` is taken between a quarter and five quarters of a period after the input crossing, because a steady clock cannot tell whole periods apart, so at slow_hot the real delay is one period more. The `_low` case at slow_hot toggles with 79.6% duty and one edge measurement fails there (`failures = 1`), so the converter needs 0.4 V pp differential for its duty.

## Limitations

- The duty moves about 1% for 1% of the pMOS to nMOS ratio at slow_hot, so mismatch could take it outside 50 ± 3%. Mismatch was not run.
- The tt power is 3.12 mW with the lane loads, over the 3 mW budget by the input pair's 0.14 mW. The loads alone take about 1.4 mW.
- Not run: the crossings (slow and cold, fast and hot at low supply), a 1.0 V input common mode, and mismatch.
