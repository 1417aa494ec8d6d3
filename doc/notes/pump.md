# Pump bench

The pump bench locks the detector, pump and filter on transistors around an oscillator and divider of the testbench, once at each of 0.25·vdd, 0.5·vdd and 0.75·vdd. The bias cell supplies `ib_cp`, `ib_mon` and `vmid`, and `vtune` carries its real loads: the core (band 7, the default mask of `K_SEL` pairs, `vco_en` low) with its coil, and the monitor. The testbench oscillator is a phase node that integrates Kvco·(vtune − vlock)/32 on top of a divider running at exactly 200 MHz. Its square wave has 40 ps edges and reaches the detector through 100 Ω, as the reference does. Setting vlock puts the lock point at the chosen share of vdd.

## Method

For each lock point the bench does the following:

- It runs the core and coil twice with the bias cell, at vlock ± 0.04·vdd for 3 ns each (trap, 2.5 ps maximum step), and takes the frequency from the rising zero crossings of the second half. Kvco is the slope between the two, scaled by (6.4 GHz / f)³ to the lock frequency, because the band runs near but not at 6.4 GHz.
- It presets C1, the pump node and vtune at vlock, with the feedback edge on the reference edge, and runs 40 reference cycles (trap, reltol 1e-4, 100 ps maximum step). The phase error of each cycle is the feedback edge minus the reference edge at the detector's inputs, positive when fb lags.
- The static error is the mean of the last 10 cycles plus the rest of the approach, estimated from the means of the last three stretches of 10 (see the note "pump: static error wandered with ngspice's default tolerance"). A run whose approach is not geometric, or whose estimated rest exceeds 3 ps, fails.
- The ripple is the 200 MHz component of vtune over the last 10 cycles, and the spur is 20·log10(Kvco·A/(2·f_ref)) with A its peak amplitude.

`spe_ps` is the error of largest magnitude of the three with its sign, and `spur_dbc` the highest spur. The per-point values are printed with the suffixes `_25`, `_50` and `_75`.

Design runs use `python3 benches/pump.py --corner C [--seed N] [--run DIR] [--points 0.5]`. With a seed, the header's MOS sections become their `_mismatch` sections and `.option seed` takes the seed.

## Results

Schematic pump, filter and loads with the behavioural oscillator of the testbench.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `spe_ps` (worst of three) | -8.65 | 8.81 | -9.80 | ±30 |
| `spur_dbc` (worst of three) | -62.4 | -62.3 | -63.3 | -42 |
| `spe_ps` at 0.25 / 0.5 / 0.75·vdd | 7.10 / 3.28 / -8.65 | 8.81 / 3.81 / -4.72 | 7.43 / 1.56 / -9.80 | |
| `spur_dbc` at 0.25 / 0.5 / 0.75·vdd | -75.6 / -64.8 / -62.4 | -79.9 / -64.5 / -62.3 | -77.4 / -67.1 / -63.3 | |
| ripple at 0.25 / 0.5 / 0.75·vdd (µV) | 263 / 935 / 1751 | 147 / 930 / 2060 | 254 / 751 / 1322 | 2000 planned |
| `kvco_mhz_v` at 0.25 / 0.5 / 0.75·vdd | 251 / 247 / 173 | 277 / 257 / 149 | 213 / 236 / 206 | |
| `spe_tail_ps`, largest | -0.69 | -0.53 | -0.54 | 3 |

Run folders: tt `build/run/pump/final_tt`, slow_hot `build/run/pump/slow_hot`, fast_cold `build/run/pump/fc_oldcore`. The tt run found its operating point directly, with the present tolerances. The slow_hot run did too, but with the default vntol and abstol. Only the fast_cold run starts from a first operating point at the default tolerance, as the bench now does. With the core cell as it stood at the end of this work (tail filter of 1 MΩ with its bypass), the operating point of this deck gives NaN at fast_cold even at the default tolerance (`build/run/pump/final2_fast_cold/op_25.log`), so the fast_cold figures come from the core just before that change. The core cell was being reworked during these runs, and its Kvco at 0.75·vdd (149 to 206 MHz/V over the corners) is below the 250 MHz/V of the filter's design. No mismatch sample of this bench was run here.

The ripple grows towards the top of the window, and its cause has not been traced. The spur stays 20 dB inside its limit, while the ripple at 0.75·vdd is at the 2 mV that the loop budget plans.

## Cost

One run (one sample, three points) took 309 s of CPU at tt, 355 s at slow_hot and 435 s at fast_cold on the shared machine, of which the six tuning runs take 100 to 130 s and each lock run 70 to 130 s (about 3 s a reference cycle, 120 to 150 time points a cycle). That is above the 3 minutes aimed at for a run, so the 33 runs of the row need about 3.5 hours of CPU. The lock runs are hard to shorten: at 0.75·vdd, where Kvco is lowest, the last stretch of 40 cycles still moves by 0.6 to 0.8 ps, and the tolerance cannot be relaxed (see the note on the default tolerance).

## Fault

`tests/faults/cp_replica_one_finger.patch` leaves the replica UP source at one finger while the rest of the replica has two, so the replica op-amp sets the main UP source to about twice the DN current. Applied to a copy of the tree and run at tt at 0.5·vdd (`--points 0.5`), the loop locks with the feedback 269 ps early: `spe_ps` is -268.7 ps against ±30 ps, and the ripple of 16.8 mV gives -39.7 dBc against -42 dBc. Both rows fail.
