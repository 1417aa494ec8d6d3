# gulf-array datasheet

gulf-array is an integer-N charge-pump PLL for the clock of a stacked-memory PHY on IHP SG13G2 at 1.2 V. It
multiplies a 200 MHz reference by 32 to 6.4 GHz in an LC oscillator and gives 3.2 GHz I and Q lane clocks
through a CML divide-by-2 and two CML-to-CMOS buffers. The oscillator's core is an array of 16 switchable
near-minimum nMOS pairs, of which a stored mask enables exactly `K_SEL` = 10. The enabled pairs alone give
the start-up gain and are the largest source of the oscillator's noise, which is what a mask chosen at
production test can improve.

Figures are transistor simulations, or the phase-domain model fed with parameters that the same bench
measured on the transistors at that corner; each says which. In every transistor run since the core was drawn, the
oscillator core is the one extracted from its layout (capacitance only, marked "extracted core"), and the
other blocks are schematics with junction areas and estimated wire loads. Figures from runs before the
layout say "schematic" and are kept only where no run has replaced them. Phase noise and jitter are
estimates from simulated sensitivities and device noise (ngspice has no periodic noise analysis and its
devices are silent in transient); no figure here is the jitter of a noiseless run.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.2 V within 5% |
| Temperature | −40 to 105 °C |
| Reference | 200 MHz, CMOS levels, through 100 Ω with 40 ps edges in the benches |
| Output | 3.2 GHz I and Q, each with its complement, 150 fF load on each output |
| Mask | exactly `K_SEL` = 10 of 16 pairs; the benches use pairs 0 to 9 |
| Pump trim | `icp[1:0]` = 1 (default) |

The results table of the README holds every row of the specification at the three corners; the sections
below give the runs behind them.

## Closed loop

The loop bench (`python3 benches/loop.py --path two-run --corner CORNER`, extracted core, other blocks
schematic) takes the two-run path at every corner, as its command in `signoff/pll.toml` says. It finds the
band by its own tuning runs, and the whole deck's own lock point and Kvco from two runs of the whole deck
with vtune held and the dividers in reset. The preset sits 60 mV from that lock point on the side towards
vmid that the tuning runs' lock point gives, and the feedback edge starts late when vtune starts low, so the
signs differ between corners. It then runs the whole transistor deck for 30 reference cycles from that start
(the step run), settles the transistor detector, pump, filter, bias and monitor with a behavioural feedback
stand-in fitted to its tuning runs (the settling run), and runs ten reference cycles of the whole deck from
that settled state (the lock run). `correction_ps` comes from the step run, `lock_err_ps`, `cycles_per_ref`,
`power_mw` and the spur from the lock run, and the model is compared with the step run. The chains run side
by side, two ngspice processes a corner.

These are the loop runs of the clean-clone CI of 3dabf7e (`python3 benches/loop.py --path two-run --jobs 2`
at each corner, the command `make loop` runs at tt; `build/signoff/pll/spec/loop/CORNER`), on schematic
blocks with the extracted core.

| Figure | tt | slow_hot | fast_cold | Run |
|---|---|---|---|---|
| Band and the deck's lock point | 7, 0.513 V | 7, 0.445 V | 7, 0.614 V | held-vtune runs |
| Kvco of the tuning runs and of the whole deck | 220, 208 MHz/V | 224, 217 MHz/V | 213, 194 MHz/V | tuning, held-vtune runs |
| Start: feedback error at the stepped comparison, vtune off the deck's lock point | −334.7 ps, +61.4 mV | −328.1 ps, +58.1 mV | +362.4 ps, −60.9 mV | step |
| Correction in ten cycles, \|e₀\| − \|e₁₀\| | 168.7 ps | 152.6 ps | 184.3 ps | step |
| Settled error of the stand-in run, mean of the last ten cycles | −3.6 ps | −0.3 ps | +5.1 ps | settle |
| Worst error over the last ten reference cycles | 17.4 ps | 15.6 ps | 9.6 ps | lock |
| Oscillator cycles per reference cycle | 31.9915 | 31.9939 | 32.0022 | lock |
| Supply power with lane loads | 16.12 mW | 12.79 mW | 19.40 mW | lock |
| Reference spur and its second harmonic, from the oscillator's phase | −66.2, −75.5 dBc | −69.5, −76.9 dBc | −78.4, −86.4 dBc | lock |
| The same from vtune's ripple and the deck's Kvco | −63.8, −77.5 dBc | −68.0, −78.9 dBc | −75.6, −82.9 dBc | lock |
| Pump charge per unit of phase error, up and down | 248.9, 261.8 µA | 225.4, 221.2 µA | 272.5, 294.9 µA | pump_pulse |
| Model bandwidth (open-loop unity-gain frequency) and margin at the lock point | 3.62 MHz, 57.5° | 3.61 MHz, 55.6° | 3.44 MHz, 59.5° | model |
| Model against the step, largest of timing, peaking and mean distance | 8.0% | 7.9% | 5.1% | model and step |
| CPU of the corner | 1,710 s | 1,773 s | 1,714 s | all, two jobs each, beside the other benches of CI |

The model starts from the deck's measured frequency error in hertz, over the cycle before the stepped
comparison, and each response is taken about its own final offset (the whole deck's mean over its last three
locked cycles). No response crossed zero within the 30 cycles, and the gap in timing set the figure at every corner
(note "Comparing the model with the transistor step").

![Phase error of the loop bench's runs at tt, clean-clone CI of 3dabf7e](lock_transient.png)

## Oscillator

The core is an nMOS cross-coupled array under a pMOS tail at the coil's centre tap. Each of its 16 unit pairs
is a 5.4/0.13 µm device a side (0.70 µm² of gate, the area on which the mismatch that selection exploits
depends), switched at its drain by a 7.2 µm device. A mask enables ten; nothing else in the core is
cross-coupled. The switches work as cascodes, so their gates take a rail from two stacked nMOS diodes,
filtered to 8.5 kHz, through a driver in each pair, and the mask pins only enable. The tail gives about 4.4 mA at tt from the bias cell's 20 µA. The band bank is four binary MIM
bits (20.8 fF unit) with nMOS switches, and the varactor three DC-blocked pMOS slices on staggered taps. The
coil is 1.53 nH.

Runs: `python3 benches/blocks.py --corner CORNER` in the clean-clone CI of 3dabf7e (run folders
`build/signoff/pll/spec/blocks/CORNER`), band edges over the window 0.25·vdd to 0.75·vdd with 10 pairs, the extracted core driving its
divider, fed by the bias cell. Kvco is the secant between neighbouring points of thirteen over the window,
about 50 mV apart. The noise estimate runs at the lock points of the largest and the smallest Kvco among the
bands that hold 6.4 GHz, and the worse is the figure.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Lowest and highest frequency over every code | 5.979 to 6.895 GHz | 5.941 to 6.972 GHz | 6.007 to 6.807 GHz |
| Smallest overlap of neighbours, share of the step | 137% | 107% | 172% |
| Largest step near 6.4 GHz | 59.5 MHz | 68.7 MHz | 51.8 MHz |
| Accept window in MHz, band nearest vmid | 81.2 MHz | 81.3 MHz | 79.4 MHz |
| Bands that hold 6.4 GHz, lock point | 6 (0.302 V) to 8 (0.750 V) | 7 (0.469 V) to 8 (0.692 V) | 6 (0.454 V) to 8 (0.862 V) |
| Kvco over the window in those bands | 185 to 249 MHz/V | 175 to 256 MHz/V | 177 to 233 MHz/V |
| Differential amplitude at the lock point nearest vmid | 1.14 V | 0.94 V | 1.32 V |
| Phase noise at 1 MHz, worse lock point (estimate) | −110.9 dBc/Hz (band 8) | −108.9 dBc/Hz (band 8) | −112.5 dBc/Hz (band 7) |
| The other lock point | −111.7 dBc/Hz (band 7) | −109.7 dBc/Hz (band 7) | −112.5 dBc/Hz (band 6) |
| Gate rail and the pairs' drivers through their frequency gain, added (calculation) | −122.7 dBc/Hz | −121.9 dBc/Hz | −123.1 dBc/Hz |
| Share of the ten selected pairs in the noise power at 1 MHz, worse lock point | 46.0% | 39.8% | 55.9% |
| The same at the other lock point | 55.1% | 46.4% | 56.9% |
| Largest sources at 1 MHz, worse lock point (estimate) | selected pairs −114.2, varactor bias −115.5, coil −119.7, tail −123.3 dBc/Hz | selected pairs −112.9, varactor bias −113.6, coil −117.5, tail −118.7 dBc/Hz | selected pairs −115.0, varactor bias −118.7, coil −119.7, tail −136.7 dBc/Hz |
| Each selected pair | −124.2 dBc/Hz | −122.9 dBc/Hz | −125.0 dBc/Hz |
| Varactor groups' gains against vtune's | −0.1% | −0.1% | +0.2% |
| Spread over four masks under mismatch (seed 7): Kvco, amplitude | 0.02%, 0.03% | 0.03%, 0.03% | 0.02%, 0.05% |

The selected pairs together are the largest source at every corner. Their share at slow_hot is under the
40% that the design holds at tt, because the tail's common-mode conversion there is twice that at tt
(20.5 against 10.5 MHz/mA at the centre tap). The varactor's bias network was not changed in this redesign;
smaller tap resistors would trade its share for tank loss. The estimate does not carry the gate rail's
frequency gain, so the rail's row is a calculation from `.noise` densities and gains on the extracted core
(`build/run/i32m`, with the stack's diodes at 3.6 µm rather than 3.3, note "vco_core: band cover at fast, hot and high supply"). With it the worst corner gives
−108.6 dBc/Hz against the design's own target of −110 dBc/Hz (limit −106; pending `osc_noise_target`).

![Tuning curves](tuning_curves.png)

`make osc-check` runs the core's own deck (`benches/vco_core.sp`) on the extracted core with ten pairs and the
bias cell's current (`build/run/osc`, design run of 3dabf7e):

| Figure | Value |
|---|---|
| Start-up loop gain at slow_hot, vtune at vmid (0.57 V), band 0 to band 15 | 3.27 to 2.53, falling with the code |
| Largest peak across any device's terminals at fast_cold, every code at 0.3, 0.6 and 0.9 V | 1.409 V (a disabled pair) |
| The same by group: enabled pair, disabled pair, bank, varactor, tail, tank | 1.400, 1.409, 1.320, 1.154, 1.320, 1.385 V |
| Differential amplitude at fast_cold, band 0, vtune 0.3 to 0.9 V | 1.380 to 1.385 V |
| Start-up from `vco_en` to 90% of the final swing, band 0 at vtune 0.6 V | 2.39 ns at fast_cold, 4.65 ns at slow_hot |
| Supply current of the core at tt, band 6 at vtune 0.6 V | 4.50 mA (5.40 mW, budget 3.6 mW) |

The core bench runs the band nearest 6.4 GHz at vmid at −40 °C with the coil's Q at 12 and at 105 °C with
Q 10, at the corner's process, supply and passives, and the same band at vmid with the supply 20 mV low and
high, codes, mask and vmid moving with it. Each of these runs lasts 10 ns and is counted from 7 ns, after the
core's start-up has settled. The core bench in the clean-clone CI of 3dabf7e, on the extracted core
(`build/signoff/vco_core/spec/core/CORNER`):

| Corner | Band | Change from −40 to 105 °C at vtune 0.3, 0.6, 0.9 V | Pushing | Limits |
|---|---|---|---|---|
| tt | 7 | +1.2, −1.0, −9.8 MHz | 519 MHz/V | 20 MHz, 100 MHz/V |
| slow_hot | 7 | −35.8, −43.0, −43.6 MHz | 593 MHz/V | |
| fast_cold | 7 | +54.8, +52.7, +44.0 MHz | 379 MHz/V | |
| fast_cold with cap wcs | 4 | +55.2, +53.7, +43.6 MHz | 395 MHz/V | |
| slow_hot with cap bcs | 11 | −35.5, −40.3, −41.6 MHz | 573 MHz/V | |

The drift meets its limit at tt only. The rail falls about 45 mV from −40 to 105 °C at ss and about 150 mV at
ff, so it under-corrects the slow corner and over-corrects the fast one. The supply still reaches the code
through the tail current and the varactors' taps (pending `core_drift`, `core_pushing`, notes "vco_core: what
holds a fixed code over temperature and supply" and "vco_core: band cover at fast, hot and high supply").

At ff, 1.26 V and 105 °C with rppd and MIM wcs and coil Q 10 (`make core CORNER=fast_hot_high`, design run
of 22cafec, `build/run/core/fast_hot_high`, extracted) band 0 reaches 6.800 GHz at 0.9 V and band 15 runs at
5.829 GHz at 0.3 V, a cover of 250.2 MHz. The rail sits at 0.965 V there (design run
`build/run/i32/core_fast_hot_high` of e6815d6), 30 mV under the stack, from the drivers' and switches'
leakage through the filter resistor.

## Mask selection

At production test the CTRL test bit keeps `hold` high, so the oscillator runs open-loop with vtune at vmid
and its phase noise at 1 MHz can be read for each mask. The search reads the default mask and 16 rotations of
`0x32BF`, fits each unit's effect by least squares, seeds the first generation with the fit's 16 best masks
and runs the genetic search (better half kept, single-point crossover, random mutation, each child repaired to
10 units) until 48 distinct masks are read. The three best by their first reading are read twice more, and
the chosen and the default are read four times each. A mask is stored only if those last readings put it
more than 0.1 dB, the assumed repeatability of one reading, below the default.

The `select` bench runs this on the extracted core at tt under ten fixed kit mismatch seeds. Each unit's
contribution comes from the oscillator estimate (two runs a part), a mask's estimate from each unit's
threshold and mobility shift with the tail current fixed, and the search reads that estimate with a seeded
0.1 dB error. The chosen mask and two random masks of each part are then estimated on the transistors.

| Figure | Value | Run |
|---|---|---|
| Selection gain, chosen over the random masks, median of ten seeds | −0.0004 dB (−0.008 to +0.011), not resolved | estimate, extracted core |
| Resolution, one mask estimated with two kick spacings | 0.062 dB | estimate, extracted core |
| The same gain by the model of a mask, median | −0.0002 dB | model |
| Model against the 30 transistor check estimates, largest | 0.24% of the noise power | model and estimate |
| Distinct masks read on a part, readings | 48, 62 | model with a seeded reading error |
| Shortfall of the chosen mask against the best of all 8,008, median | 0.0017 dB | model |
| Parts that store a mask other than the default | 0 of 10 | model with a seeded reading error |
| Gain with an assumed trap-count spread, best mask over the mean, median of 20 draws | 0.02 dB on every seed | model, log only |

These are the design run `build/run/select10` on the core before the gate rail (log
`tests/cases/select/select_tt.log`), and the clean-clone CI of f1bee12 gave the same median gain. On the core
with the rail the bench gives no figure (clean-clone CI of 3dabf7e): under mismatch seed 9's pre-run the
core runs 14.0 MHz above seed 1, beyond the 11.2 MHz that keeps band 7 the nearest, because the rail's two diodes carry
their mismatch into every pair's gate (pending `stretch_selection_gain`). The
stretch goal of a 2 dB median gain is not met. The simulated mismatch does not model trap-count flicker
variance: the kit's mismatch sections vary threshold, mobility, width and length, not the oxide trap count
behind the flicker spread of near-minimum devices, so the kit-only gain of about 0 dB is a lower bound. The
units share one tail current and one set of gate and source nodes, so a unit that draws more current takes
it from the others, and the array's noise moves only 0.002 to 0.008 dB across all masks of a part. The
second figure scales each device's flicker by a Poisson trap count, one trap per 90,000 nm² of gate on
average ("Low Noise Integrated Circuits and Systems Using Nano-Scale MOSFETs and Intelligent Post-Fabrication
Selection", Section 1.6), about 7.8 traps in a 5.4/0.13 µm device. It stays small because a unit's flicker
reaches the 1 MHz offset only through its slow parts, and the array carries about half of the oscillator's
noise. That density was measured on a 65 nm process, not on SG13G2.

## Layout of the oscillator core

The core is drawn by `layout/vco_core.tcl` from the kit's Magic generators (`make gds`) and signed off by
`signoff run signoff/vco_core.toml`: zero errors in the kit's KLayout deck, an LVS match against
`cells/vco_core.sp`, and the `core` row on the extracted core at five corners. The coil stays outside as its
pi model. The coil's port is at the middle of a strip between two TopMetal1 rails: the bank and the varactor
slices beside the port, eight pairs on each side, every other pair turned over so that both rails meet each
side of the pair cell equally often, with each pair's switch driver beyond the rails. Buses on metal3 run
under the strip, and the tail and the varactors' bias string sit below them, with the switches' gate rail
under the tail. Every size is set once in the tables at the top of the script; the placement
follows from the sizes and the generators' boxes.

| Figure | Value | Run |
|---|---|---|
| Cell, width by height | 314 by 223 µm (69,952 µm²) | `signoff run signoff/vco_core.toml --only drc,lvs` |
| Extracted capacitance, all nets | 3,914 fF | Magic, capacitance only |
| Wiring on tank_p, tank_n | 143.8, 144.0 fF (0.18% apart) | Magic |
| Tank rails | 3 µm wide, 155 µm from the port to each end, farthest pair's tap at 150 µm | `make gds` log |
| Rails' inductance, estimated | 0.57 pH/µm; 171 pH across both rails to the farthest pair, about 57 pH as the pairs see them spread along the rails | note "vco_core layout: compact strip" |

The rails are estimated as a strip over a ground plane, L = (µ0/2π)·l·ln(8h/w + w/4h), 6.4 µm above the
substrate, which overstates them because the other rail's current is opposite.

The core bench (`core`, band 0 at 0.9 V and band 15 at 0.3 V, ten pairs, coil and divider load),
the core bench in the clean-clone CI of 3dabf7e, on the extracted core (`build/signoff/vco_core/spec/core/CORNER`):

| Corner | Band 0 at 0.9 V | Band 15 at 0.3 V | Cover of 6.25 to 6.55 GHz |
|---|---|---|---|
| tt | 6.895 GHz | 5.979 GHz | 271.4 MHz |
| slow_hot | 6.980 GHz | 5.944 GHz | 306.3 MHz |
| fast_cold | 6.797 GHz | 6.005 GHz | 244.8 MHz |
| fast_cold with cap wcs | 6.723 GHz | 5.786 GHz | 173.2 MHz |
| slow_hot with cap bcs | 7.055 GHz | 6.179 GHz | 70.5 MHz |

Every bench simulates Magic's netlist after `layout/merge_fingers.py` (`make extracted`): each device's
fingers joined, each rppd body's capacitance moved to its segment's ends less what the kit's rppd model
already holds to its bulk, resistor chains joined except the bank's, and couplings under 0.2 fF sent to vss
unless both their nets swing with the tank (note "layout: merge bodies"). `make merge-shift` compares band 0
at 0.9 V and band 15 at 0.3 V on that netlist with Magic's own, fingers joined. It was not rerun on the core
with the gate rail; the figures are of the core before it (`build/run/merge2`):

| Corner | Band 0 | Band 15 |
|---|---|---|
| tt | −2.49 MHz | −0.54 MHz |
| fast_cold | −2.25 MHz | −0.49 MHz |

The tail's current and each pair's share run on wires and via fields that the script sizes from 5.4 mA (the
tail at fast_cold is 5.1 mA) with a margin of 1.2, against the kit's limits for 105 °C (SG13G2 process
specification, section 2.15). The table is made by `python3 doc/current_table.py build/gds/magic.log`; a
pair's rows take its whole share, the peak of the swing:

| Path | Layer | Width or cuts | Current | Limit at 105 °C | Margin |
|---|---|---|---|---|---|
| pair device strips to their bars | Via2 | 2 cuts a strip | 0.540 mA | 0.80 mA | 1.48 |
| pair tank tap | Via3 | 2 cuts | 0.540 mA | 0.80 mA | 1.48 |
| pair tank tap | Via4 | 2 cuts | 0.540 mA | 0.80 mA | 1.48 |
| pair tank tap | TopVia1 | 1 cut | 0.540 mA | 1.40 mA | 2.59 |
| pair sources to vss track | Via3 | 2 cuts | 0.540 mA | 0.80 mA | 1.48 |
| pair sources, metal3 collector | Metal3 | 1.30 um | 0.540 mA | 2.60 mA | 4.81 |
| pair vss track | Metal4 | 0.60 um | 0.540 mA | 1.20 mA | 2.22 |
| tail drains to enable, each of 5 strips | Via3 | 4 cuts | 1.080 mA | 1.60 mA | 1.48 |
| tail node strips, 5 in parallel | Metal4 | 5.00 um | 5.400 mA | 10.00 mA | 1.85 |
| tail sources to the vdd sheet, each of 18 points | Via3 | 1 cut | 0.300 mA | 0.40 mA | 1.33 |
| tail sources to the vdd sheet, each of 18 points | Via4 | 1 cut | 0.300 mA | 0.40 mA | 1.33 |
| enable drains to the ct pin | Via3 | 24 cuts | 5.400 mA | 9.60 mA | 1.78 |
| ct pin in the tail | Metal4 | 3.30 um | 5.400 mA | 6.60 mA | 1.22 |
| dump load to the vss pin | Via3 | 24 cuts | 5.400 mA | 9.60 mA | 1.78 |
| vss pin in the tail | Metal4 | 3.30 um | 5.400 mA | 6.60 mA | 1.22 |
| vdd sheet, each of 3 strips | Metal5 | 19.31 um | 5.400 mA | 38.63 mA | 7.15 |
| vdd pin to the sheet | Via4 | 24 cuts | 5.400 mA | 9.60 mA | 1.78 |
| vdd pin in the tail | Metal4 | 3.30 um | 5.400 mA | 6.60 mA | 1.22 |
| vss bus | Metal3 | 3.30 um | 5.400 mA | 6.60 mA | 1.22 |
| vdd bus | Metal3 | 3.30 um | 5.400 mA | 6.60 mA | 1.22 |
| ct bus | Metal3 | 3.30 um | 5.400 mA | 6.60 mA | 1.22 |
| vss pin of vco_pair to its bus (×16) | Via3 | 2 cuts | 0.540 mA | 0.80 mA | 1.48 |
| vdd pin of vco_tail to its bus | Via3 | 24 cuts | 5.400 mA | 9.60 mA | 1.78 |
| ct pin of vco_tail to its bus | Via3 | 24 cuts | 5.400 mA | 9.60 mA | 1.78 |
| vss pin of vco_tail to its bus | Via3 | 24 cuts | 5.400 mA | 9.60 mA | 1.78 |
| tank rail, each | TopMetal1 | 3.00 um | 2.700 mA | 45.00 mA | 16.67 |

![Layout of vco_core](layout.png)

## Loop model and noise

Runs: the blocks bench (`python3 benches/blocks.py --corner CORNER`) in the clean-clone CI of 3dabf7e (run
folders `build/signoff/pll/spec/blocks/CORNER`). The model takes the pump's charge per unit of phase error from a run of the
detector and pump into the filter (`pump_pulse`), the filter fitted to an `.ac` run of the filter cell with
the pump, the core's varactors and the monitor on it, and Kvco at both ends of each band's window. The pump's
noise comes from a `.noise` sweep of its output current from 10 kHz to 100 MHz with both sources on at the
lock point; the white floor is fitted over 10 to 100 MHz, and because the sources run all the time and reach
the filter only during the reset pulse, the model passes the floor with the duty d = 0.06 and the excess
above it with d² (note "model: the pump's noise as its sources are steered").

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Pump current DC at `icp` 0, 1, 2, 3 | 227, 298, 369, 439 µA | 199, 262, 324, 385 µA | 260, 342, 422, 502 µA |
| Charge per unit of phase error, up and down | 249.5, 264.6 µA | 226.0, 228.2 µA | 272.9, 289.7 µA |
| Filter as the pump node and vtune see it, fitted to 50 MHz | R1 15.29 kΩ, C1 21.64 pF, C2 0.465 pF, R3 2.30 kΩ, C3 0.584 pF | R1 17.05 kΩ, C1 23.80 pF, C2 0.534 pF, R3 1.81 kΩ, C3 0.470 pF | R1 13.65 kΩ, C1 19.48 pF, C2 0.351 pF, R3 1.56 kΩ, C3 0.652 pF |
| Bandwidth (open-loop unity-gain frequency) at the smallest and largest Kvco | 3.30 to 4.29 MHz | 3.09 to 4.31 MHz | 3.15 to 4.04 MHz |
| Phase margin | 55.5° to 59.7° | 55.7° to 61.4° | 58.3° to 60.9° |
| Jitter of the 3.2 GHz output, 10 kHz to 100 MHz, worst band and Kvco end | 0.244 ps | 0.260 ps | 0.230 ps |
| Closed-loop noise at 1 MHz at the lock point nearest vmid (Kvco 213, 233, 215 MHz/V): total, pump, oscillator | −111.7, −113.6, −122.7 dBc/Hz | −111.6, −113.8, −121.4 dBc/Hz | −111.5, −113.1, −124.6 dBc/Hz |
| In-band noise, highest below the bandwidth, worst band and Kvco end: total, pump | −102.5, −103.3 dBc/Hz | −102.1, −102.9 dBc/Hz | −102.7, −103.6 dBc/Hz |
| In-band noise at 100 kHz, total, same lock point as at 1 MHz | −104.7 dBc/Hz | −104.3 dBc/Hz | −105.0 dBc/Hz |
| Pump's output current noise, both sources on: 10 kHz, 1 MHz, white floor | 202, 43, 9.3 pA/√Hz | 186, 34, 9.3 pA/√Hz | 215, 54, 9.3 pA/√Hz |
| Hold path at vtune at 1 MHz, and with Kvco | 2.5 nV/√Hz, −128.5 dBc/Hz | 3.4 nV/√Hz, −124.9 dBc/Hz | 2.0 nV/√Hz, −130.5 dBc/Hz |

The transistor rows are the extracted core with schematic pump, filter and bias; the rest is model. The
in-band noise misses the design's allowance of −103 dBc/Hz at every corner (pending `inband_noise`): below
the 265 kHz corner of the pump's gate filters, their 150 kΩ resistors and the flicker of the replica's UP
source set it. The model holds the reset pulse at 300 ps at every corner, while the detector gives 226 to
379 ps; at 379 ps the pump's in-band part would be about 2 dB higher.

![Phase noise by source](phase_noise.png)

The reference is assumed to be a 200 MHz source of −150 dBc/Hz at 100 kHz with a −160 dBc/Hz floor, and the
feedback divider and PFD an input-referred −150 dBc/Hz at 200 MHz; neither is simulated. The oscillator's
free-running noise enters the model as its 1 MHz estimate falling 20 dB a decade.

## Pump and static phase error

The pump bench (`python3 benches/pump.py --corner CORNER [--seed N]`, schematic detector, pump, filter, bias
and feedback divider, with the extracted core and the monitor as vtune's load) holds C1 at 0.25·vdd, 0.5·vdd
and 0.75·vdd in turn and steps the feedback's lag over three lags 25 ps apart, five reference cycles a lag. The
zero of the net charge is interpolated between the two lags either side of it; a sweep without one is
followed by a sweep centred on the line through its charges. The reference comes through
100 Ω with 40 ps edges. The feedback comes from the divide-by-16's own output buffer, whose input replays the
last stage's rising and falling edges from a short run of the whole divider at 3.2 GHz at the same corner,
and `div2_clk` loads both inputs as in `pll_top`. The static phase error is the lag at the detector's pins
at which the pump puts no net charge into the filter in a reference cycle, leakage included, positive when
the feedback edge is late. The detector starts from its preset state, and an operating point that ngspice
reached by its transient fallback, or with a preset node off its value, fails the run. The spur is vtune's
ripple at 200 MHz (and 400 MHz) with Kvco from the bench's own tuning runs of band 7 at each point. The
45-sample draw's bench (`pump_mid`, `--points 0.5 --balance-only`) takes the balance at 0.5·vdd alone,
without the tuning runs, since no row takes its spur.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Static phase error at 0.25, 0.5, 0.75·vdd, nominal | +5.88, +5.55, +3.70 ps | +0.79, +1.66, +3.75 ps | +8.98, +6.81, +5.99 ps |
| Static phase error, worst of three points, sign-off's ten samples | −7.48 to +12.77 ps | −11.17 to +13.10 ps | +3.14 to +16.15 ps |
| Static phase error at 0.5·vdd, sign-off's 45 samples | | −12.24 to +13.32 ps, mean +1.73, 6.84 ps (one sigma) | |
| Reference spur and second harmonic, nominal, worst point | −68.9, −77.3 dBc | −68.7, −77.4 dBc | −69.9, −78.0 dBc |
| `fb` at the detector at 0.5·vdd, 20 to 80% rise (`ref` 24.2 to 24.3 ps) | 26.4 ps | 37.1 ps | 19.0 ps |
| CPU of the nominal run | 299 s | 286 s | 322 s |

Every figure of the table comes from the clean-clone CI of 3dabf7e (schematic blocks with the extracted
core): the nominal runs and sign-off's own mismatch samples, ten at every corner for the static phase rows
and 45 at slow_hot at 0.5·vdd for `static_phase_long_draw`. Three of the 144 sweeps took a second sweep. The
CPU of a run was 218 to 331 s with the blocks and loop runs sharing the cores. `benches/pump.py --corner C
--seed N` is a design run under mismatch; it switches only the header's MOS sections to their mismatch
sections, so it does not draw sign-off's samples.

Under mismatch the error spreads most at slow_hot. The detector's devices are four to eight times their
speed-sized widths, and the pump's replica has four fingers of each source with the UP source at L = 1 µm,
because at the smaller sizes a design-run seed at slow_hot gave −32.6 ps (note "pump: static phase error
spread under mismatch at slow_hot"). The detector's input buffers delay a slower edge more, so `fb`, which
rises in 37 ps at slow_hot against 24 ps for `ref`, moves the balance by about −11 ps there. The `up`
output inverter is a little weaker than the `dn` one, so that the UP pulse, which charges a little more per
picosecond than the DN pulse, is shorter by as much and the balance lies near zero at slow_hot. The
detector's aligned-input skew of 2.0 to 4.5 ps is that setting.

## Start-up and control

The logic runs on `clk_ctl`, 100 MHz from the reference, and the host reaches it by APB3, so the registers
need `clk_ctl` and the reference. A start (CTRL enable and start) raises `bias_en`, then `vco_en`, releases
the dividers and searches the band by counting `fb2` for 128 cycles of `clk_ctl` at each of four trial codes
with vtune held at vmid. The first two trials are codes 0 and 15: a healthy core counts them 12.9 to 17.6
apart (blocks runs of e6815d6), and less than 4 apart (or code 15 counting more) ends in `cal_fail` with cause 1, the dead-tank test.
A straight line through the two counts places the last two trials. `hold` then falls, and after 2 µs the
accept window is read. Outside it the band steps once towards the window, at most twice, and the lock
detector takes over; it is held in reset while `hold` is high. With auto relock set, a loss of lock starts the
search again. START written again, or `enable` falling, aborts the search, the counter and the lock detector.
The waits and windows are in `rtl/pll_timing.svh`, and the design note "Control logic" gives the rules.

`hold`, `band`, `vco_en`, the mask and `locked` leave the logic from flip-flops. The `locked` pin comes from
a flip-flop in the `fb2` domain, which a watchdog clears when `clk_ctl` stops; with the reference stopped
the pin falls within 0.22 µs in the logic bench, and the logic reports a loss and relocks when it returns.

| Figure | tt | slow_hot | fast_cold | Run |
|---|---|---|---|---|
| Cold-start lock, worst path (two retries and a return), from the start | 17.01 µs | 17.31 µs | 16.74 µs | model, blocks in the clean-clone CI of 3dabf7e, with the 15.60 µs path; at slow and cold (ss, 1.14 V, −40 °C) the search fails (`cal_fail`, no lock), because the feedback chain does not divide band 0 there |
| Last fall of `hold` on that path | 15.60 µs | 15.60 µs | 15.60 µs | model, from `rtl/pll_timing.svh` |
| Settling after it, to 10 ps, lock point at a wide-window end | 1.410 µs | 1.715 µs | 1.140 µs | model |
| Lock flag on the committed band map, no retry, from the start | 12.37 µs | | | RTL against the plant, logic bench, clean-clone CI of 3dabf7e |
| Logic bench: failed cases of those run, unknown output bits after reset | 1 of 30, 0 | | | logic bench, clean-clone CI of 3dabf7e |

The logic bench's plant takes its band map from the tt blocks run on the extracted core
(`model/band_map_tt.json`, labelled "blocks run at tt, vco_core extracted", made by `make band-map` from the
design run of e6815d6) and the drift and pushing of the tt core run (`model/core_drift.json`, made by
`make core-drift` from the core bench at tt of e6815d6). Every case that can start from either divider
state runs both. The drift cases pass with the tt drift of +1.2 to −9.8 MHz (same CI), but the core
drifts 42 to 55 MHz at the other corners (pending `core_drift`, `span_drift_rule`). The manual-band case fails
in one start state: it writes band 6, which on this band map holds 6.4 GHz only at 0.302 V, 2 mV inside the
wide window, and the loop ends in `cal_fail` (pending `pll:spec:logic_bench`). The two supply-step cases step
the supply by 5% either way after lock, with the core's −504 MHz/V and the monitor's thresholds following vdd,
and both hold lock. The maps of the slow_hot and fast_cold runs were not tried with this core.

### Logic implementation

The logic goes through the kit's stock OpenROAD flow by `flow/run.sh` (`make flow`), from the RTL by Yosys's
`read_slang`, at the standard cells' slow and fast corners with a 5% derate on every cell and wire delay,
early and late. Both clocks are 10 ns. The crossings between `clk_ctl` and `fb2` are false paths into the
synchronisers' first stages, and the counter's result is bounded by one `clk_ctl` period, because it is read
only after the acknowledge has crossed (`flow/constraint.sdc`). The stock `make lvs` fails as installed and is
not run; the router's own checks and the platform's KLayout DRC stand for the layout.

| Figure | Value |
|---|---|
| Router violations | 0 |
| Worst setup slack, slow corner (fast) | +0.590 ns (+4.184 ns) |
| Worst hold slack, fast corner (slow) | +0.091 ns (+0.271 ns) |
| Derate in force, measured on the final database | 5.0% |
| Cells, without fill | 2,557 |
| Core area | 48,934 µm² |
| Power at the flow's default activity, slow and fast corner | 1.44 mW, 2.19 mW |
| Platform DRC | 14 items, every one a block-wide density rule, with metal fill off |

These are the flow run of e6815d6 in `build/flow` (6 min 14 s on 2 cores). The RTL and the flow have not
changed since, and the clean-clone CI of 3dabf7e gave the same figures, but for the slacks in brackets, which
it does not print. The density rules judge a
whole die, and the block's fill belongs to the chip (pending `flow_density_drc`).

![Routed control logic](flow_layout.png)

### Registers

| Address | Register | Fields | Access | Reset | PSLVERR |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 enable, 1 start (self-clearing, reads 0, acts only with enable), 2 manual band, 3 auto relock, 5:4 icp, 6 test hold | read/write | 0x0000_0010 | never |
| 0x04 | STATUS | 0 locked, 1 loss of lock (sticky), 2 cal_done, 3 cal_fail, 5:4 fail cause, 11:8 state, 12 MASK refused (sticky) | read; write 1 clears bits 1 and 12 | 0 | never |
| 0x08 | BAND | 3:0 band in use; a write sets the manual code | read/write | 0 | never |
| 0x0C | MASK | 15:0 pair mask | read/write | 0x0000_03FF | a write without exactly 10 ones; a write in states 1 to 5 unless test hold is set |
| 0x10 | COUNT | 8:0 last window count | read only | 0 | any write |
| 0x14 | ID | 0x6417_0001 | read only | 0x6417_0001 | any write |
| other | | | | 0 | any access |

A refused MASK write keeps the old mask and sets bit 12 of STATUS. `cal_done` clears on every failure. The
fail causes are 1 (no tuning: codes 0 and 15 counted less than 4 apart, or code 15 counted more), 2 (a retry
would step past code 0 or 15) and 3 (the counter saw no `fb2`, or no lock within `T_LOCK_WAIT` after the
search). The states are 0 off, 1 bias, 2 oscillator, 3 dividers, 4 search, 5 manual band, 6 acquiring,
7 locked and 8 failed.

### Bring-up code

`pll_bringup(bus, stored, &status)` in `fw/pll_bringup.c` takes the bus's read, write and wait functions
and the mask and `icp` that production test stored (`icp` −1 when none was stored). It first parks the loop
(CTRL cleared, STATUS polled until the state reads off, at most 10 polls), then writes MASK and START. It
polls STATUS every 100 `clk_ctl` cycles, at most 60 times, and on any failure after the start it clears
CTRL, which parks the loop with the bias, oscillator and dividers off and `hold` high.

| Return | Meaning |
|---|---|
| 0 | Locked; the loss-of-lock flag has been cleared |
| −1 | The ID register does not read 0x64170001 |
| −2 | The stored mask has not exactly 10 pairs, or MASK did not take it |
| −3 | `cal_fail`; `status` holds STATUS with its cause |
| −4 | The loop did not park within 10 polls, or neither lock nor `cal_fail` came within the 60 polls |
| −5 | The stored `icp` is outside 0 to 3 |
| −6 | `pll_stored_decode` refused the stored word |

Production test stores one 32-bit word. `pll_stored_decode(word, &stored)` checks it and fills the mask and
`icp` that `pll_bringup` takes. A refused word leaves mask 0 and `icp` −1, which `pll_bringup` refuses in turn
before it writes any register.

| Bits | Field |
|---|---|
| 15:0 | Pair mask, exactly 10 ones |
| 17:16 | `icp` trim |
| 23:18 | Zero |
| 31:24 | CRC-8 of bytes 0 to 2 (polynomial 0x07, zero start, most significant bit first) |

The reset mask with the default `icp` is stored as 0x130103FF. The CRC refuses every one- and two-bit error
of the word, and a word whose mask bytes are swapped or whose mask has two bits moved
(`tests/test_stored_word.py`, with the vector `tests/cases/stored_words.txt` shared by the Python and the C
decoder). A word of all zeros passes the CRC and is refused for its mask count.

## Blocks

Figures from each block's own design deck in `benches/` (schematic), at the three sign-off corners. The pfd
and cp rows, and their power below, are design runs of 25d8b75 (`build/run/i37/fin_pfd_CORNER`,
`build/run/i37/fin_cp_tt` and `build/run/i37/cpd_ab2_CORNER`).

| Block | Figure | tt | slow_hot | fast_cold | Deck |
|---|---|---|---|---|---|
| bias | 20 µA outputs | 20.03 µA | 17.95 µA | 22.45 µA | `bias.sp` |
| bias | `ib_cp` at `icp` 0, 1, 2, 3 | 14.9, 19.9, 24.9, 29.8 µA | 13.4, 17.8, 22.3, 26.7 µA | 16.7, 22.3, 27.9, 33.5 µA | `bias.sp` |
| bias | vref_lo, vacc_lo, vmid, vacc_hi, vref_hi as shares of vdd | .2499, .3499, .4992, .6498, .7498 | .2500, .3498, .4988, .6496, .7494 | .2499, .3500, .4996, .6502, .7503 | `bias.sp` |
| bias | settling after `en` | 298 ns | 429 ns | 214 ns | `bias.sp` |
| bias | vmid noise at 1 MHz | 16.1 nV/√Hz | 21.4 nV/√Hz | 12.4 nV/√Hz | `bias.sp` |
| pfd | reset pulse | 290 ps | 379 ps | 226 ps | `pfd.sp` |
| pfd | up against dn path skew, aligned inputs, set for the pump's balance | 3.1 ps | 4.5 ps | 2.0 ps | `pfd.sp` |
| cp | Icp up / down at 0.5·vdd | 299.5 / 299.8 µA | 292.4 / 292.6 µA | 308.1 / 308.4 µA | `cp.sp` |
| cp | worst mismatch over the window | 0.27% | 0.84% | 0.20% | `cp.sp` |
| cp | leakage into out | 0.02 nA | 0.40 nA | 0.04 nA | `cp.sp` |
| lpf | capacitance the pump node sees, C2 included | 1030 fF | 1069 fF | 997 fF | `lpf.sp` |
| lpf | hold path noise at vtune, 1 MHz | 2.50 nV/√Hz | 3.47 nV/√Hz | 2.01 nV/√Hz | `lpf.sp` |
| div2_cml | divides 5.5, 6.4 and 7.5 GHz | yes | yes | yes | `div2_cml.sp` |
| div2_cml | free-running output with no input | 3.80 GHz | 3.46 GHz | 4.04 GHz | `div2_cml.sp` |
| cml2cmos | duty cycle | 48.3% | 48.1% | 50.1% | `cml2cmos.sp` |
| cml2cmos | I/Q skew | 0.01 ps | 0.01 ps | 0.01 ps | `cml2cmos.sp` |
| cml2cmos | input capacitance | 8.7 fF | 8.3 fF | 9.0 fF | `cml2cmos.sp` |
| div16_tspc | divides at 4.0 GHz input | | yes | yes | `div16_tspc.sp` |
| div16_tspc | divides the real lane clock at 2.9 and 3.6 GHz | | yes | yes | `div16_tspc.sp` |
| vtune_mon | trip points rising, vt_lo, va_lo, va_hi, vt_hi | 0.306, 0.426, 0.785, 0.905 V | | | `vtune_mon.sp` |
| vtune_mon | hysteresis, static | 9.8 to 10.3 mV | 10.7 to 11.7 mV | 8.6 to 9.6 mV | `vtune_mon.sp` |
| div2_clk | output, duty | 100 MHz, 49.8% | 100 MHz, 49.7% | 100 MHz, 49.8% | `div2_clk.sp` |

### At the crossings

`make crossings` runs each block's deck once outside CI at slow_cold (ss, 1.14 V, −40 °C, passives bcs) and
fast_hot (ff, 1.14 V, 105 °C, passives wcs). All twenty decks ran to their end; the blocks miss their budget
in these places (schematic, note "Crossings: each block's deck at slow_cold and fast_hot"), each listed in
`signoff/pending`:

| Block | Corner | Figure | Value | Budget |
|---|---|---|---|---|
| cml2cmos | slow_cold | duty from 0.4 V pp at 3.2 GHz | 94.4%; no edge from 0.3 V pp (49.8% from the divider's 0.84 V pp) | 50 ± 3% |
| div16_tspc | slow_cold | divided output from a 7.2 GHz tank through the lane chain | none (the 5.8 GHz case and 4.0 GHz alone pass) | divides |
| lpf | slow_cold | hold path noise at vtune, 1 MHz | 5.41 nV/√Hz | 4 nV/√Hz |
| vtune_mon | both | static hysteresis | 8.1 to 8.5 mV, 11.1 to 11.4 mV | 10 mV |
| bias | fast_hot | vmid noise at 1 MHz | 23.9 nV/√Hz | 20 nV/√Hz |

## Power by block at tt

From each block's own deck at tt (schematic; the core extracted), against the design budget. The core is
over its budget: the start-up gain at slow_hot from the array alone needs about 4.4 mA at tt (note "vco_core:
the array carries the oscillator"); the whole loop draws 16.1 mW at tt against the 36 mW limit (loop bench, clean-clone CI of 3dabf7e).

| Block | Power | Budget | Deck |
|---|---|---|---|
| vco_core | 5.40 mW | 3.6 mW | `vco_core.sp`, band 6 at vtune 0.6 V in `make osc-check` of 3dabf7e |
| div2_cml | 2.25 mW | 3.6 mW | `div2_cml.sp` |
| cml2cmos, each with its lane load | 3.12 mW | 3.0 mW | `cml2cmos.sp` |
| pfd | 0.24 mW | 0.4 mW | `pfd.sp` |
| cp, with its 20 µA bias | 0.61 mW | 0.9 mW | `cp.sp` |
| bias, with its outputs | 0.29 mW | 0.3 mW | `bias.sp` |
| div2_clk, each | 0.01 mW | 0.15 mW | `div2_clk.sp` |
| vtune_mon, with its bias | 0.07 to 0.11 mW | 0.2 mW | `vtune_mon.sp` |

## Limitations

- The kit's mismatch models vary threshold and mobility, not the trap count behind the flicker variance of
  near-minimum devices, so a simulated selection gain of the mask search is a lower bound. The spread over
  masks above is the kit's mismatch only.
- The selected pairs carry 39 to 43% of the oscillator's noise at the worse lock point, so a mask that made
  the array quieter by 2 dB would lower the oscillator's noise by about 0.7 dB.
- The analog benches hold the band, mask, `icp` and `hold` as static levels. The logic is simulated
  against the phase-domain plant of the logic bench, not inside the transistor deck.
- What is not met or not built yet is listed in `signoff/pending`.
