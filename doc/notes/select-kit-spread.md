# select: the kit's mismatch gives the search almost nothing to choose

The mask search picks ten of the 16 units at production test. We ran the bench on all ten mismatch seeds at
tt (`python3 benches/select_masks.py --corner tt --run build/run/select10 --jobs 6`, extracted core, band 6,
vtune 0.6 V). Its log is `tests/cases/select/select_tt.log`. On every seed the search stores the default mask.

| Figure | Value |
|---|---|
| `gain_db`, chosen over two random masks on the transistors, median | −0.0004 dB (−0.008 to +0.011) |
| `resolution_db`, one mask with the kicks 2.6 and 3.6 cycles apart | 0.062 dB |
| `model_gain_db`, the same masks on the model, median | −0.0002 dB |
| `evaluations`, distinct masks read on one part | 48 (62 readings) |
| `shortfall_db`, chosen against the best of 8008 on the model, median | 0.0017 dB |
| `check_error_pct`, model against 30 check runs, largest | 0.24% |
| `cpu_s` | 4,868 s, 15:05 wall with 6 jobs |

No seed's gain is resolved.

## The model of a mask

The units share one tail current and one set of gate and source nodes, so a strong unit takes current from the
others. We hold the tank at 16 instants of a basis run's cycle, all units enabled, and read each core device's
current and gm. A least-squares fit against the mean device gives each device a threshold shift (−17 to
+17 mV) and a mobility factor (0.96 to 1.03). The residual stays under 0.3% of the current. The fitted
threshold follows the kit's `delvto` with r = 0.82 to 0.89. The mobility factor follows `factuo/l` with
r = 0.72 to 0.89, because the kit's 2 nm sigma on length moves a 130 nm device more than `factuo` does.

A mask's split comes from one common shift of the gate voltage that makes the enabled units' currents add
up to the tail's. A unit's noise power goes as its current to the 0.86 to 0.93 (log-log r = 0.95 to 1.00 over
the basis units). With an exponent near one the units' noise nearly adds up to the same total for any
mask. The model's masks then span 0.002 to 0.008 dB. The units' contributions added as if alone would
give the best mask 0.017 to 0.029 dB over the mean mask.

The four units in both basis masks test the split. Between the two runs the estimate moves them by −0.013
to +0.002 dB and the model by −0.018 to +0.024 dB, with up to 0.026 dB between the two (seed 6). This is below
the estimate's resolution, but it does not confirm how the split moves a unit from one mask to another.

## The search

A reading is the model's noise with a random error of 0.1 dB. That is 4.34 dB/√(B·T) for a 10 kHz resolution
bandwidth and 0.2 s per reading. A real tester only adds to it. The part reads the default mask and 16
rotations of `0x32BF`, which enable every unit ten times. A least-squares fit of the units' effects on those
readings gives the first generation, its 16 best masks. The genetic search then runs until 48 distinct
masks are spent, about two generations. The three best masks by their first reading are read twice more,
and the lowest is chosen. The chosen and the default are then read four times each, and these readings
alone decide what is stored.

The chosen mask's first reading lies 0.15 to 0.31 dB below its later ones on every seed. Reporting the first
reading would claim that much gain. The margins over the default are −0.12 to +0.06 dB, never above the
0.1 dB repeatability, so every seed stores `0x03FF`. The difference of two four-reading means spreads by
0.07 dB, so between equal masks a chosen one still passes the margin on about 8% of parts.

## Assumed trap-count spread

The kit varies threshold, mobility, width and length, but not the number of oxide traps behind the flicker
spread of near-minimum devices. The log therefore also gives a gain with each device's flicker scaled by a
Poisson trap count, one trap per 90,000 nm² of gate on average ("Low Noise Integrated Circuits and Systems
Using Nano-Scale MOSFETs and Intelligent Post-Fabrication Selection", Section 1.6). A core device of 0.70 µm²
then holds about 7.8 traps. The best mask of the model gains 0.02 dB over the mean mask on every seed (median
of 20 draws, log only). Flicker is 85% of the pair devices' noise at the offset. The unit only carries it in
its slow parts, and the array is about half of the oscillator's noise. That trap density was measured on a
65 nm process, not on SG13G2.

## Failures on the way

- The first ten-seed run stopped at seed 6 with `noise run printed 43 bias values at instant 1, expected 44`.
  ngspice writes notes such as "Starting dynamic gmin stepping" to standard error at once, while its printed
  values wait in a 4 kB buffer for standard output. The estimate's `ngspice` read both streams from one
  file, so the note split whatever line was in the buffer. Here it was a held node's voltage. The same noise
  logs also held a split `onoise_r.xvco.x17...` line, and that device's noise was dropped without an error.
  Seed 7 split alike. The estimate now writes standard error to a file of its own (`NAME.err` beside
  `NAME.log`), for the blocks bench too.
- The first unit fit printed its values from one ngspice and lost some to the same split. It now runs
  through `sim.ngspice`, which keeps the two streams apart.
- Two of our own test cases fail and stay in, marked as expected failures. A hard square law that cuts off
  below threshold comes out up to 0.5 mV off at a 13.6 mV shift, against the 0.3 mV we asked, because the
  fit is linear in the shift. The same fit on a smooth law stays within 5% of the shift. With each unit's
  own noise spread by 5%, against about 3% from its current, the exponent fit on the basis units gives 1.19
  for a true 1.5. In the runs, r is 0.95 or more, so the units' own spread is small there.
- The first ten-seed run took 9,379 s of CPU (39:48 wall with 4 jobs), over twice what CI can carry beside
  the loop. Of an estimate's 154 to 198 s, the frequency-gain runs took about 78 s. The mask moves the
  array's currents by about a percent and leaves the varactors and the tail alone, so the second basis run,
  the checks and the resolution run of a part now borrow the gains of its first basis run. On seed 1 the
  borrowed gains moved the four masks' estimates by 0.008 to 0.045 dB from their own (under the 0.062 dB
  resolution), and the three check masks came 0.005 dB apart against 0.037 dB with their own gains, so
  part of the spread between masks was the gain runs' own scatter. An estimate now costs 71 to 86 s, and
  the bench 4,868 s.
