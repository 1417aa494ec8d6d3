# div2_cml

The divider takes the 6.4 GHz tank and gives the 3.2 GHz I and Q pairs. It is a master-slave pair of CML latches with rppd loads, and the slave's output is fed back crossed into the master, so each latch toggles once per input period. The master gives I (`ip`, `in`) and the slave gives Q (`qp`, `qn`). Q follows I by half an input period, that is 90° of the output.

The latches have no tail devices. Each latch has two clock transistors to vss, one under the data pair and one under the hold pair, and these are the current sources. The tank is coupled onto their gates by 35 fF MIM caps, and 21 kΩ rppd resistors bias the gates from `vck`. `vck` is a diode at the clock devices' current density (1/23 of 6 µm), fed by a 1:1 nMOS and pMOS copy of the 20 µA into `ib_cml`. This keeps the pin near 0.54 V while the clock gates sit near 0.77 V, and the clock devices stay narrow enough to load the tank with about 15 fF per side. We chose this form because three stacked devices under 670 Ω loads leave too little headroom at 1.14 V.

Each latch carries about 0.39 mA per clock device at the operating point and up to 0.78 mA on a clock peak. The 670 Ω loads (1 µm by 2.3 µm) give about 0.52 V single-ended swing, near 1 V pp differential. The hold pairs are 12 µm, so they run at a low density with gm R near 1.3 at balance (see "div2_cml: latches lost their state in the first cell").

With the tank dead both clock devices conduct at their bias and the two latches form a ring. The divider then runs free, at 3.46 to 4.04 GHz over the corners with the real buffers as loads. It was placed near the middle of the 2.75 to 3.75 GHz output band with 10 fF stand-ins for the buffers, so that the smallest input that divides is about equal at the two band edges (see "div2_cml: weak margin at 5.5 GHz"). The real buffers load the outputs less and move it up, so at fast_cold it now lies above the band.

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `inp`, `inn` | in | tank nodes, AC-coupled, about 15 fF each at 6.4 GHz |
| `ib_cml` | in | 20 µA sunk into a 1 µm by 0.5 µm diode, pin at 0.49 to 0.59 V |
| `ip`, `in` | out | I pair, master latch |
| `qp`, `qn` | out | Q pair, slave latch, 90° behind I |

## Internal nodes

Operating points from `.op` at the time of the first cell, with the inputs at their DC level. The `.op` is the balanced state with all four outputs equal, which a latch only leaves through rounding error. A loop testbench should preset one pair, for example `.ic v(ip)=1.1 v(in)=0.8`, as the design testbenches do.

| Node | tt | slow_hot | fast_cold | Use |
|---|---|---|---|---|
| `ib_cml` | 0.541 | 0.593 | 0.494 | pin |
| `vck` | 0.767 | 0.805 | 0.729 | clock gate bias, also `ckp` and `ckn` at `.op` |
| `ip`, `in`, `qp`, `qn` | 0.941 | 0.880 | 1.016 | outputs, balanced |

The other internal nodes are `ckp` and `ckn` (clock gates, coupled from `inp` and `inn`), `pb` (gate of the pMOS copy), and `smt`, `smh`, `sst`, `ssh` (sources of the master's data and hold pairs and of the slave's).

## Testbench

`benches/div2_cml.sp` drives the tank nodes from two sine sources behind 50 Ω at 0.6 V common mode and loads the outputs with the two real `cml2cmos` buffers, each with 150 fF on both outputs and 5 fF of wire on every divider output. The buffers have their own supply, so `i_ma` and `p_mw` are the divider's alone, without the 20 µA into `ib_cml`. One state is preset with `.ic`, because a transient has no noise and the balanced operating point can stay balanced. Every case runs 12 ns and is measured from 6 ns. A pass needs the output within 0.5% of half the input and 300 mV pp of differential swing (50 mV free running).

| Parameter | Default | Use |
|---|---|---|
| `fin`, `amp`, `vcm`, `rsrc` | 6.4g, 0.35, 0.6, 50 | tank frequency, amplitude per side, common mode, source resistance |
| `ib`, `ib_buf` | 20u, 10u | current into `ib_cml` and into each buffer |
| `cload`, `cwire` | 150f, 5f | lane load on each buffer output, wire on each divider output |
| `tstop`, `tfrom` | 12n, 6n | run length and start of the measurement |

The cases are the nominal input, no input (free running), 0.6 V per side, the band edges 5.5 and 7.5 GHz with the amplitude lowered from 0.3 V until the first that fails, and both band edges at 0.3 V with `ib` 20% low and high.

## Results

Schematic figures from `benches/div2_cml.sp`, each at its corner's own supply and temperature, with 20 µA into `ib_cml`.

| Figure | tt | slow_hot | fast_cold | Target |
|---|---|---|---|---|
| `fout_ghz` (6.4 GHz, 0.35 V) | 3.200 | 3.200 | 3.200 | 3.2 |
| `iq_phase_deg` | 90.0 | 89.9 | 90.0 | 90 |
| `swing_mv` (pp differential) | 1002 | 898 | 1009 | 400 or more for the buffers |
| `ok_5p5` (swing, mV) | 1 (942) | 1 (873) | 1 (926) | 1 |
| `ok_7p5` (swing, mV) | 1 (898) | 1 (774) | 1 (907) | 1 |
| `min_amp_5p5_v` / `min_amp_7p5_v` | 0.150 / 0.050 | 0.100 / 0.050 | 0.150 / 0.050 | |
| `ok_ib16_5p5`, `ok_ib16_7p5` | 1, 1 | 1, 1 | 1, 1 | 1 |
| `ok_ib24_5p5`, `ok_ib24_7p5` | 1, 1 | 1, 1 | 1, 1 | 1 |
| `ok_big` (0.6 V) | 1 | 1 | 1 | 1 |
| `ck_min_big_v` / `ck_max_big_v` | 0.401 / 1.113 | 0.425 / 1.167 | 0.380 / 1.054 | |
| `f_free_ghz` | 3.802 | 3.459 | 4.036 | printed |
| `cin_ff` (6.4 GHz, small signal) | 15.1 | 15.5 | 14.6 | about 15 |
| `i_ma` / `p_mw` | 1.876 / 2.252 | 1.623 / 1.850 | 2.022 / 2.548 | 3.6 mW at tt |
| `vds_data_max_v` | 0.954 | 0.948 | 0.946 | 1.45 |

The smallest amplitudes are the lowest of 0.3, 0.2, 0.15, 0.1, 0.07 and 0.05 V per side before the first that fails.

## Limitations

- The divider runs free in simulation only from a preset. The start from the balanced operating point was last run with the testbench of the first cell at tt: driven at 6.4 GHz the outputs left balance after 1.8 ns, and free running they did not within 12 ns. A loop testbench of the dead-tank case therefore needs `.ic` on `ip` and `in`.
- Every node stays between the rails except the clock gates, so we expect no terminal pair above about 1.26 V. This was not measured device by device.
- `cin_ff` is small signal at the balanced operating point. The large-signal load on the tank and the kickback of the latches onto it were not simulated.
- With the real buffers as loads the free-running frequency rose (3.46 GHz at slow_hot and 4.04 GHz at fast_cold, against 3.25 and 3.77 GHz with 10 fF stand-ins), so the smallest input at 5.5 GHz at tt and fast_cold rose from 0.1 to 0.15 V per side. Both band edges still divide at 0.3 V at every corner run.
- The power is well under the 3.6 mW budget. More current would not buy margin, because the free-running frequency follows it.
- Not run: mismatch (I/Q phase and duty error), noise and jitter, supply ripple, and the crossings.
