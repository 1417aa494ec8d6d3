# Start of the loop bench

The loop bench starts the whole deck from a phase and frequency error of its own choice, fixed per corner:

| Corner | Feedback at the stepped comparison | vtune preset from the lock point |
|---|---|---|
| tt | 0.34 ns early | 60 mV high |
| slow_hot | 0.34 ns early | 60 mV high |
| fast_cold | 0.34 ns late | 60 mV low |

The lock point and the band come from the bench's tuning runs (core, bias and CML divider at the corner).
The bench fails when the stepped comparison lands below 0.3 ns or with the wrong sign, or when the preset is
less than 30 mV from the whole deck's own lock point, which the step run measures.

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
lock point. The bench takes the deck's lock point from the step run itself, as a straight line of each
reference cycle's oscillator frequency against its mean vtune from the eighth cycle on, and uses it for the
30 mV check, for the stand-in of the settling run and for the model's start. The first seven cycles are left
out, because their wide pulses swing vtune by 40 mV within a cycle.
