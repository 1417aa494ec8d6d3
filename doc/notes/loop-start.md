# Start of the loop bench

The loop bench starts the whole deck from a phase and frequency error that it derives from the corner's own
tuning runs, so any corner that `benches/corner.py` serves can run. No table in the bench names a corner.

- The tuning runs (core, bias and CML divider) give the band and their lock point.
- Two runs of the whole deck with the dividers held in reset (`deck_tune_0` and `deck_tune_1`) hold vtune at
  that lock point and 60 mV from it towards vmid. Their line gives the whole deck's own lock point and Kvco.
- The vtune preset is 60 mV from the whole deck's lock point, on the side towards vmid: above it when the
  tuning runs lock below vmid, below it otherwise.
- The stepped comparison is 0.34 ns with the sign that lets the frequency error push the phase error
  further at first: the feedback early with vtune high, late with vtune low.

The bench fails when the stepped comparison lands below 0.3 ns or with the other sign, or when the preset is
less than 30 mV from the lock point that the step run itself measures.

| Corner | Tuning runs' lock point | vmid | Preset | Feedback at the stepped comparison |
|---|---|---|---|---|
| tt | 0.6036 V, band 6 | 0.600 V | below | late |
| slow_hot | 0.5439 V, band 7 | 0.570 V | above | early |
| fast_cold | 0.6359 V, band 4 | 0.630 V | below | late |
| slow_cold (crossing) | 0.5381 V, band 13 | 0.570 V | above | early |

These come from the tuning runs of build/run/loop_h (tt, slow_hot, and fast_cold from the folders
tune_fast_cold and fast_cold), with the extracted core. The slow_cold run went through its tuning runs, its
held-vtune runs, the pump and filter runs and its pre-run, and was stopped by hand in its step run.

The tuning runs place the tt lock point 3.6 mV above vmid and the fast_cold one 5.9 mV above, so their signs
rest on small margins and may turn with the next change of the core. Both signs still run in CI as long as
the three corners do not all lock on one side of vmid.

## The first comparison moves no charge

The feedback divider leaves reset at 4 ns, asynchronously to the lane clock, and its first period after the
release is irregular. In the first whole-deck run at tt (build/run/loopdev/tt, schematic) the first feedback
edge came 0.87 ns after the release, and the next one 4.9537 ns later, about 51 ps short of the oscillator's
32 cycles at that vtune. A step placed on the first edge would carry that jump into the response as a
second step that the model does not know about, worth 13% of a 0.4 ns start.

So a pre-run with the reference held low finds the divider's first edge, the first reference edge is placed
on it, and the step is the second reference edge, moved by the chosen error from where the divider's second
edge will come. The second edge is predicted from the tuning runs' frequency at the preset and a short first
period of 55 ps. In that first run the prediction was 12 ps off (70 ps assumed), so the start lands within
about 15 ps of its target, and the 0.34 ns targets keep it beyond 0.3 ns.

The ten-cycle run from the settled state was first placed the same way, with the first period taken from
the step run and moved by the difference of the two oscillator periods. That held at tt (9.5 ps from the
settled error against 7.5 ps, build/run/loopdev/tt3) but not at slow_hot, where the divider's first edge
came 7.5 ns after the release (0.9 ns at tt) and the first period from the settled state came about 110 ps
shorter than predicted. The ten cycles then started 113 ps from the settled error, so that run gave
121.2 ps and 31.9458 cycles per reference cycle (build/run/loopdev/slow_hot, schematic). The bench now finds
the divider's second edge from the settled state with a second pre-run, whose reference edge sits on the
first feedback edge as in the ten-cycle run itself. This change has not been run yet. If the lane buffers'
self-bias is still settling at slow_hot, later periods may drift as well, and the release would have to move
later at that corner.

## Signs

A start where the frequency error first grows the phase error is needed to tell a 30% loop-gain error from
a correct model (see the note on comparing the model with the transistor step). The direction of the first
pulses decides where vtune swings. In the first tt run the feedback started 0.41 ns late with vtune 41 mV
low, and vtune rose from 0.65 V to 0.86 V within six cycles. Over that swing the whole deck's own tuning
slope was 137 MHz/V on average, against 188 MHz/V at the lock point from the tuning runs, where the first
core's varactor flattened. With the reworked core the curve is straighter (246 MHz/V for the whole deck at
tt against 250 MHz/V from the tuning runs), and tt and slow_hot start with DN pulses while fast_cold starts
with UP pulses, so that both signs run.

## Lock point of the whole deck

The whole deck runs faster than the tuning runs at the same vtune: at tt its lock point was 0.4852 V against
0.5256 V from the tuning runs (build/run/loopdev/tt3), so the +60 mV preset stood 100 mV off the deck's own
lock point. The bench first took the deck's lock point from the step run alone, as a straight line of each
reference cycle's oscillator frequency against its mean vtune from the eighth cycle on. The first seven
cycles are left out, because their wide pulses swing vtune by 40 mV within a cycle.

The held-vtune runs now give it before the step, so that the preset, the stand-in of the settling run and
the pump and filter runs need not wait for the step. The step's own line still makes the 30 mV check. At tt
the two came within 3.1 mV of each other (0.5803 V from runs deck_tune, 0.5834 V from run step, loop_h/tt),
and the settling run ended at 0.5793 V. The held-vtune runs keep the dividers in reset, so the detector moves
no charge, and vtune still rises by 4 to 7 mV over their 9 ns; the bench takes each run's mean vtune over the
counted cycles.
