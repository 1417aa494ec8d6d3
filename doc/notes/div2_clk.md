# div2_clk

## Design

The divider is one TSPC toggle flip-flop behind a two-inverter input buffer. The third stage's output `qb` is the inverted sample of its own input, so it feeds back as the data of the first stage and the flip-flop toggles on every rising edge of `ck`. An inverter drives `out` from `qb`. At 200 MHz every stage has more than 2 ns, so the devices are near minimum, with the pMOS twice the nMOS.

Two instances are placed. The reference's copy makes the logic's own clock (`clk_ctl`), so its `rst_n` is the chip reset and never a logic output. The feedback's copy makes the counted clock (`fb2`). While `rst_n` is low a pMOS holds `qb` high and the third stage's pull-down is open, so `out` is low. After release `out` toggles on every rising edge of `ck`.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `ck` | input | 200 MHz reference or feedback clock, CMOS |
| `rst_n` | input | low holds `out` low |
| `out` | output | 100 MHz clock, about 20 fF of logic clock input and wire |

## Testbench

`benches/div2_clk.sp` clocks the divider from a PULSE behind `rsrc` and releases `rst_n` through 1 kΩ at `trel`. `out` drives `cload`.

| Parameter | Default | Use |
|---|---|---|
| `period`, `edge`, `rsrc` | 5n, 40p, 100 | clock period, edges, source resistance |
| `cload` | 20f | logic clock input and wire |
| `trel`, `tstop` | 3n, 80n | reset release and run length |

## Results

Schematic figures from `benches/div2_clk.sp`, each at its corner's own supply and temperature.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `fout_mhz` | 100 | 100 | 100 | 100 |
| `duty_pct` | 49.8 | 49.7 | 49.8 | |
| `tck_to_out_ps` (ck rise to out rise) | 268 | 379 | 198 | |
| `out_reset_v` (highest `out` in reset) | 0.001 | 0.001 | 0.001 | |
| `p_mw` | 0.010 | 0.009 | 0.011 | 0.15 at tt |
| `failures` | 0 | 0 | 0 | 0 |

## Open points

- Not run: the crossings, mismatch, and a reset released close to a clock edge.
