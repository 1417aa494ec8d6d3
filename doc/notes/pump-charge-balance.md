# pump: static phase error from the charge balance

## What was seen

The old bench read the static phase error from the last stretches of a 40-cycle lock run. The slow pole near the filter's zero left the error 9 to 22% past its final value 30 to 40 cycles after the preset, and the bench's turn-back and drift rules accepted it (design review DR-41).

## Method

The bench now finds the lag at which the pump puts no net charge into the filter, with the filter held at the lock point. For each lock point (0.25, 0.5 and 0.75 of vdd) it runs one deck.

- A source holds C1 (`xlpf.n1`) at the lock voltage. The pump node reaches it through R1, and vtune through R3, with all of vtune's loads (core with `vco_en` low, coil, monitor) attached. The PFD starts idle from its presets (note "pump: operating points with the PFD preset").
- ref and fb are 200 MHz square waves with 40 ps edges behind 100 Ω. fb lagged by −30, −15, 0, +15 and +30 ps in turn, five cycles each. Since commit 36846f8 it lags by −25, 0 and +25 ps, which cuts the bench's CPU by 35 to 45% (note "CI: the clean-clone run went past its two hours").
- After the first cycle of each lag, the testbench pulls the pump node and vtune back to the lock voltage through 100 Ω for 1.25 ns of the quiet time. The fourth and fifth cycles are judged.
- The net charge of a cycle is the pump's output current through a 0 V probe, integrated from a quarter period before the reference edge to three quarters after it, less the leakage drawn by the filter's loads. The leakage is taken at the operating point, as the probe's current less the current into C1's source. It was between −1.5 and +0.13 nA in the runs below.
- The lag is fb's edge minus ref's at the detector's pins at vdd/2. It is positive when fb's edge is late, as in the old bench. The zero of the net charge is interpolated linearly between the two lags on either side of it.
- The zero must lie in a single crossing of a charge that rises with the lag. Without a crossing, the next sweep (of three lags now) is centred where the line through the two smallest charges meets zero, up to three sweeps. Two crossings, a falling charge, or judged cycles of one lag that differ by more than 0.5 fC plus 5% of their charge fail the run with the reason.

`spe_ps` is the worst of the three points with its sign. The ripple on vtune is fitted over the two judged cycles with a quadratic trend and the first six harmonics of 200 MHz together. The first two harmonics are interpolated to the zero as complex amplitudes. `spur_dbc` and `spur2_dbc` are 20·log10(Kvco·A/(2f)) with f at 200 and 400 MHz, where Kvco comes from the two tuning runs at the point as before. Each is the highest of the three points.

## Why the pump node is reset

The pump node settles with R1 and all that it sees, C2, the pump's output and vtune's loads through R3, in about 16 ns, or 0.73 a cycle. In a first tt deck at 0.75·vdd without the reset (not kept), the charge at +15 ps rose from 2.25 to 2.58 fC over the six cycles after the step, and C1's own charge from 0.36 to 2.05 fC. A step leaves every lag short by a share of the step, and in a rising sweep that share moves the zero by a fixed fraction of the lag step. From the lock state, the settling scales each lag's charge in proportion to it, so the zero stays where it is.

The reset does not reach the pump's replica loop and its 600 ns gate filter, which still carry some of the previous lag. At tt, 0.75·vdd, with four cycles a lag (not kept), the charge at lag 0 was −1.64, −1.23 and −0.91 fC in the three cycles after the reset, and with five it then stays near −0.94 fC. So the bench skips two cycles after the reset. Against the first batch of runs, which judged the first two cycles after the reset (`build/run/pump_h/first_batch`), the points moved by up to 0.7 ps.

The judged cycles of one lag also scatter. At slow_hot sample 9, 0.5·vdd, +14.5 ps, the pump's charge in four cycles was −0.53, −0.41, +0.01 and −0.41 fC while C1's own stayed within −0.30 to −0.40 fC (`build/run/pump_h/proto_sh9`). An earlier copy of the deck with ngspice integrating the probe current itself (not kept) agreed with our sum within 0.002 fC in every judged cycle, so the scatter lies in the simulated circuit and its time steps, not in the sum. It is about 1.7 ps of pump current, and the first batch failed on it at 0.3 fC (`first_batch/slow_hot_seed9`), so the spread now allows 0.5 fC. The two judged cycles are averaged.

## Check against a long lock run

We ran the old bench's lock deck for 160 cycles at tt, 0.25·vdd (`build/run/pump_h/old_tt_long`). Its error rose to 4.4 ps by cycle 25 and then fell slowly to 3.74 ps in the last ten cycles, while the new bench gives +7.25 ps at this point. The old deck's feedback is a tanh of a sine, and its reference a 40 ps linear ramp. With that same tanh feedback, stepped in lag, the charge balance gives +3.75 ps (`build/run/pump_h/tanh_tt`), so the method and the long run agree, and the 3.5 ps between the two benches come from the unequal edge shapes at the detector's inputs. The new bench drives both inputs with equal 40 ps ramps.

Before that we held fb at +6.7 ps for 120 cycles, 600 ns, and then swept as usual (`build/run/pump_h/precondition_tt`). The net charge stayed between −0.07 and −0.21 fC a cycle throughout, and the sweep gave +7.30 ps against +7.25 ps from the operating point. At fast_cold, 0.25·vdd, the same gave +6.82 ps against +6.90 ps (`precondition_fc`). The pump's slow gate filters therefore do not move the balance, and a short sweep from the operating point is enough.

## Results

Design runs in `build/run/pump_h/CORNER` and `build/run/pump_h/CORNER_seedN`, schematic PFD, pump and filter with the extracted core as vtune's load and the oscillator of the testbench.

| Nominal | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `spe_ps`, worst of three | +7.25 ps | +7.81 ps | +6.90 ps | within ±30 ps |
| `spe_ps` at 0.25 / 0.5 / 0.75·vdd | +7.25 / +7.03 / +3.62 | +7.62 / +7.64 / +7.81 | +6.90 / +5.00 / +2.18 | |
| `spur_dbc`, worst of three | −68.7 dBc | −69.0 dBc | −69.3 dBc | at most −42 dBc |
| `spur2_dbc`, worst of three | −77.2 dBc | −78.0 dBc | −77.5 dBc | |
| 200 MHz ripple at the three points (µV) | 140 / 375 / 695 | 41 / 323 / 727 | 126 / 341 / 589 | |
| 400 MHz ripple at the three points (µV) | 103 / 256 / 522 | 40 / 196 / 518 | 108 / 268 / 458 | |
| Kvco at the three points (MHz/V) | 260 / 239 / 211 | 282 / 253 / 195 | 231 / 226 / 232 | |
| Charge slope at the zero (fC/ps) | 0.234 / 0.274 / 0.229 | 0.187 / 0.245 / 0.202 | 0.291 / 0.308 / 0.268 | |

| Mismatch seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt `spe_ps` | +16.21 | −10.18 | −6.96 | +7.53 | −8.38 | −8.23 | +15.33 | +15.42 | +14.99 | +22.65 |
| slow_hot `spe_ps` | +24.91 | −12.48 | −4.12 | +6.01 | −5.79 | −14.00 | +23.25 | +20.79 | +19.05 | +27.81 |
| fast_cold `spe_ps` | +12.06 | −8.40 | −6.80 | +8.51 | −7.11 | −5.63 | +10.57 | +11.89 | +13.13 | +18.49 |

Every sample at every corner gave a value from the first sweep at each point. The samples' worst spurs are −65.5, −64.8 and −66.6 dBc, and their worst second harmonics −73.9, −73.8 and −74.7 dBc, at tt, slow_hot and fast_cold. The second harmonic is 70 to 80% of the fundamental at 0.75·vdd, where the ripple is largest, so it sits about 8.5 dB below the first spur.

Fast_cold sample 9 gives +13.13, +10.97 and +9.13 ps at the three points, where the old bench's 40-cycle lock runs on the same tree gave +10.81, +8.72 and +6.75 ps (note "pump: fast_cold sample 9 lost no edge when run again"). The feedback's edge shape (above) accounts for most of the difference.

The planted replica bug (`tests/faults/cp_replica_one_finger.patch`, on a copy of the tree in `/tmp/pump_fault`, tt nominal, `build/run/pump_h/fault_tt`) gives `spe_ps` = −266.6 ps (−258.6, −254.1 and −266.6 ps at the three points) and `spur_dbc` = −48.4 dBc, with `spur2_dbc` = −57.1 dBc. Each point took three sweeps. Near zero lag the charge's slope follows the doubled UP current and far to the left the DN current, so the line through the first sweep fell short of the zero. The static phase row catches the fault and the spur row does not.

## Cost

The CPU time of a run, as `sim.ngspice` counts it for each ngspice process, is in the table. In the nominal runs the six tuning runs take 39 to 54 s of it, and over all 33 runs a charge deck takes 35 to 72 s. The old bench took 246 to 435 s a run.

| Run | tt | slow_hot | fast_cold |
|---|---|---|---|
| Nominal | 233 s | 198 s | 175 s |
| Mismatch, ten samples | 200 to 249 s, mean 227 s | 149 to 224 s, mean 184 s | 155 to 191 s, mean 175 s |
| Replica fault, nine decks | 726 s | | |

The 33 runs of the row took 6,470 s of CPU, about 14 minutes on eight cores.
