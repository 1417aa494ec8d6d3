# div2_cml

The divider takes the 6.4 GHz tank and gives the 3.2 GHz I and Q pairs. It is a master-slave pair of CML latches with rppd loads, and the slave's output is fed back crossed into the master, so each latch toggles once per input period. The master gives I (`ip`, `in`) and the slave gives Q (`qp`, `qn`). Q follows I by half an input period, that is 90° of the output.

The latches have no tail devices. Each latch has two clock transistors to vss, one under the data pair and one under the hold pair, and these are the current sources. The tank is coupled onto their gates by 35 fF MIM caps, and 21 kΩ rppd resistors bias the gates from `vck`. `vck` is a diode at the clock devices' current density (1/23 of 6 µm), fed by a 1:1 nMOS and pMOS copy of the 20 µA into `ib_cml`. This keeps the pin near 0.54 V while the clock gates sit near 0.77 V, and the clock devices stay narrow enough to load the tank with about 15 fF per side. We chose this form because three stacked devices under 670 Ω loads leave too little headroom at 1.14 V.

Each latch carries about 0.39 mA per clock device at the operating point and up to 0.78 mA on a clock peak. The 670 Ω loads (1 µm by 2.3 µm) give about 0.52 V single-ended swing, near 1 V pp differential. The hold pairs are 12 µm, so they run at a low density with gm R near 1.3 at balance (see `div2_cml-latch-gain.md`).

With the tank dead both clock devices conduct at their bias and the two latches form a ring. The divider then runs free at 3.25 to 3.77 GHz over the corners. This is placed near the middle of the 2.75 to 3.75 GHz output band, so that the smallest input that divides is about equal at the two band edges (see `div2_cml-band-centre.md`).

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `inp`, `inn` | in | tank nodes, AC-coupled, about 15 fF each at 6.4 GHz |
| `ib_cml` | in | 20 µA sunk into a 1 µm by 0.5 µm diode, pin at 0.49 to 0.59 V |
| `ip`, `in` | out | I pair, master latch |
| `qp`, `qn` | out | Q pair, slave latch, 90° behind I |

## Internal nodes

Operating points from `.op` in `benches/div2_cml.sp` with the inputs at their DC level. The `.op` is the balanced state with all four outputs equal, which a latch only leaves through rounding error. A loop testbench should preset one pair, for example `.ic v(ip)=1.1 v(in)=0.8`, as the design testbenches do.

| Node | tt | slow_hot | fast_cold | Use |
|---|---|---|---|---|
| `ib_cml` | 0.541 | 0.593 | 0.494 | pin |
| `vck` | 0.767 | 0.805 | 0.729 | clock gate bias, also `ckp` and `ckn` at `.op` |
| `ip`, `in`, `qp`, `qn` | 0.941 | 0.880 | 1.016 | outputs, balanced |

The other internal nodes are `ckp` and `ckn` (clock gates, coupled from `inp` and `inn`), `pb` (gate of the pMOS copy), and `smt`, `smh`, `sst`, `ssh` (sources of the master's data and hold pairs and of the slave's).

## Results

Schematic figures from `benches/div2_cml.sp`, each at its corner's own supply and temperature. The tank is two sine sources behind 50 Ω with 0.6 V common mode, and each output carries 10 fF for the converter and 5 fF of wire. Figures are taken from 6 to 12 ns. The band edges are run at 0.3 V per side, and a pass needs the output within 0.5% of half the input and at least 300 mV pp differential.

| Figure | tt | slow_hot | fast_cold | Target |
|---|---|---|---|---|
| `fout_ghz` (6.4 GHz, 0.35 V) | 3.20001 | 3.20001 | 3.20000 | 3.2 |
| `iq_phase_deg` | 89.99 | 89.98 | 89.99 | 90 |
| `swing_mv` (pp differential) | 1046 | 937 | 1054 | 300 to 500 or more |
| `ok_5p5` (swing, mV) | 1 (999) | 1 (928) | 1 (983) | 1 |
| `ok_7p5` (swing, mV) | 1 (930) | 1 (796) | 1 (942) | 1 |
| `f_free_ghz` | 3.557 | 3.253 | 3.767 | printed |
| `min_amp_v` (6.4 GHz) | 0.05 | 0.02 | 0.07 | |
| `cin_ff` (6.4 GHz, small signal) | 15.07 | 15.45 | 14.57 | about 15 |
| `i_ma` | 1.899 | 1.638 | 2.049 | 3 at tt |
| `p_mw` | 2.28 | 1.87 | 2.58 | 3.6 at tt |
| `out_cm_v` | 0.890 | 0.848 | 0.956 | any |

`i_ma` is the current of the cell's `vdd` pin. The 20 µA into `ib_cml` comes from the bias block and is not included. Without input the cell draws 1.62 mA at tt. `min_amp_v` is the smallest of 0.3, 0.2, 0.15, 0.1, 0.07, 0.05, 0.03 and 0.02 V per side before the first that fails.

Further decks, all schematic:

| Deck | Corner | Result |
|---|---|---|
| `benches/div2_cml_sens.sp` | tt | smallest input 0.1 V at 5.5 GHz, 0.03 V at 7.5 GHz |
| `benches/div2_cml_sens.sp` | slow_hot | 0.1 V at 5.5 GHz, 0.1 V at 7.5 GHz |
| `benches/div2_cml_sens.sp` | fast_cold | 0.1 V at 5.5 GHz, 0.03 V at 7.5 GHz |
| `benches/div2_cml_ib.sp` | slow_hot | divides at 5.5 and 7.5 GHz (0.3 V) with 16 and 24 µA into `ib_cml`, free-running 3.22 and 3.26 GHz |
| `benches/div2_cml_ib.sp` | fast_cold | as above, free-running 3.67 and 3.83 GHz |
| `benches/div2_cml_load.sp` | tt, slow_hot, fast_cold | with two `cml2cmos` and 150 fF lane loads: divides, `iq_phase_deg` 89.98 to 89.99, swing 969, 838 and 989 mV; a spare converter shows `cin_buf_ff` 18.1, 17.0 and 18.6 |
| `benches/div2_cml_big.sp` | tt, slow_hot, fast_cold | divides at 5.5, 6.4 and 7.5 GHz with 0.6 V per side; clock gates between 0.38 and 1.17 V |
| `benches/div2_cml.sp` | tt models, 105 °C, 1.14 V | all figures pass, `f_free_ghz` 3.511, swing 914 mV, `min_amp_v` 0.05 |
| `benches/div2_cml.sp` | tt models, -40 °C, 1.26 V | all figures pass, `f_free_ghz` 3.545, swing 1130 mV, `min_amp_v` 0.05 |
| `benches/div2_cml_start.sp` | tt | without a preset, driven at 6.4 GHz the outputs leave balance after 1.8 ns, free-running they do not within 12 ns |

## Limitations

- The divider runs free in simulation only from a preset. In `benches/div2_cml_start.sp` the balanced `.op` stays balanced for 12 ns without input, so a loop testbench of the dead-tank case needs `.ic` on `ip` and `in` (or on the instance's outputs).
- Every node stays between the rails except the clock gates, which reach 1.17 V at slow_hot with 0.6 V per side, so we expect no terminal pair above about 1.26 V. The largest drain to source of a data device is 0.95 V at tt (`vds_data_max_v`). This was not measured device by device.
- `cin_ff` is small signal at the balanced operating point. The large-signal load on the tank and the kickback of the latches onto it were not simulated.
- The power is well under the 3.6 mW budget. More current would not buy margin, because the free-running frequency follows it and the band edges are now balanced.
- Not run: mismatch (I/Q phase and duty error), noise and jitter, supply ripple, and the crossings of process with the other end of temperature and supply beyond the two tt runs above.
