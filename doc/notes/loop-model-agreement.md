# Comparing the model with the transistor step

The loop bench compares the model's step response with a whole-deck transistor run of the same step over
the first 30 reference cycles (150 ns). Both start from the same phase error at the stepped comparison and
the same frequency error in hertz, which the step run measures as the oscillator's mean frequency over the
reference cycle before the stepped comparison. The model takes the pump currents and the fitted filter that
the bench measured at that corner, and the whole deck's Kvco from its two held-vtune runs (`deck_tune_0`
and `deck_tune_1`). The figure `model_err_pct` is the largest of these gaps:

- timing: the time scale that best maps the model's response onto the transistor's over the stretch, as
  its distance from 1, and the first zero crossing, when the transistor's response has one, as a fraction
  of its own time;
- peaking: the largest excursion past the start and the largest overshoot past zero, and the mean distance
  between the two responses as they are, each as a fraction of the starting error. The last one acts on a
  response that never crosses zero, which is what the step gives within 30 cycles.

Each response has its own final offset removed before this. For the transistor run it is the mean error
over the last three of the whole deck's ten locked cycles (run lock); for the model it is the mean of its
own last ten cycles after 400 cycles.

We first took the transistor's offset from the last ten cycles of the settling run, which has the same
detector and pump on transistors around the feedback stand-in. At slow_hot that run settled at +1.5 ps
while the whole deck held −15.4 ps in run lock (build/run/loop_h/slow_hot), so the step was compared about
17 ps off its own final value, 5% of its start. From the settling run's offset the slow_hot figure was 7.4%
(time scale 0.926, rise 3.9%, run loop_h/slow_hot), and from the whole deck's it is 9.4% (time scale 1.017,
rise 9.4%, run loop_h/slow_hot2, the same simulations).

## Why not the mean over the stretch's last cycles

We first removed each run's mean over the last five cycles of the stretch. After 150 ns the response is
still on the slow tail of the filter's zero near 0.43 MHz: with the tt filter (R1 13.65 kohm, C1 27.1 pF,
C2 0.233 pF, R3 2.38 kohm, C3 0.278 pF as fitted), 299 uA and 250 MHz/V, the model's error from a 400 ps,
+60 mV start still stands at -85 ps at cycle 30, against -0.4 ps after 400 cycles (model figures). Taking
-87 ps off moved the zero crossing onto the flat bottom of the overshoot, where a picosecond of ripple
shifts it by cycles. The settled offset removes only the static error that the model does not have.

## Why the model starts from a frequency, not a vtune offset

The model first started from the vtune preset's offset from the deck's lock point. A model whose Kvco is
30% high then also starts with a 30% larger frequency error, which partly hides its faster loop. With the tt
filter above, 250 uA, 250 MHz/V and a start of 340 ps and 60 mV, the model with 1.3 times the Kvco came
within 19.1% of the true one from a vtune offset, and 30.6% from the same frequency error in hertz (model
figures, `tests/test_loop.py`). From the frequency error, each of Icp, Kvco and R1 30% off fails the row on
both sides of the start:

| Part off | 1.3 times | 0.7 times |
|---|---|---|
| Icp | 30.6% | 73.6% |
| Kvco | 30.6% | 73.6% |
| R1 | 25.8% | 48.5% |

The timing gap sets each of these figures. The mean distance adds 7 to 15%, so it does not decide them, but
it acts on every response.

## Why the starts make the frequency error grow the phase error

The time of a type-2 loop's response moves less than its gain: 30% more loop gain sped the response up by
only 17.5% (time scale) and 18.0% (zero crossing) from a start with the feedback late and vtune 60 mV high,
where the frequency error shrinks the phase error first (model figures, same values as above). A model 30%
off would then pass the 20% row. With the frequency error pushing the same way as the phase error (the
feedback late with vtune low, or early with vtune high) the loop has to turn the frequency round before
the phase, and the same 30% shows as a time scale of 27.9% (1.3 times the gain) and 63.6% (0.7 times).
The start rule gives every corner a start of that kind, and `tests/test_loop.py` holds the rule to it.
From the opposite kind of start, R1 30% high came within 15.6% even from the frequency error in hertz.

## Pump current as the loop sees it

In both tt runs the transistor step was slower than the model with the pump's DC current. With the first
core (build/run/loopdev/tt, fitted filter, 300 uA DC both ways) the model missed by 31.3%, and a model
current of 200 to 250 uA brought it within 10 to 12% (model figures against run step). With the reworked
core (build/run/loopdev/tt3) a filter built from the cell's own values and the core's measured vtune load
gave 34.3% at 300 uA, 22.2% at 270 uA and 11.5% at 250 uA (diagnostic only, since that filter misses the
measured table by 28% rms). The DC sweep of the pump at tt gives 282 to 303 uA from 0.3 to 1.0 V, so the
shortfall lies in the pulses, not in the output's headroom.

The bench therefore measures the pump's current as the charge it moves into the real filter per unit of phase
error (run pump_pulse): the transistor detector and pump, fed pairs of reference cycles with the feedback
0.1 and 0.3 ns late and early, into the filter cell with the monitor and the core's measured vtune load.
The slope of charge against phase error gives Icp up and down for the model; the DC currents are printed
beside them. At slow_hot the run gave 17.4 and 53.1 fC at 0.1 and 0.3 ns late, -14.8 and -59.8 fC at 0.1 and
0.3 ns early, and -1.7 fC at zero (build/run/loopdev/slow_hot, schematic), so 179 uA up and 225 uA down
against about 300 uA DC. The charge at zero matches the settling run's static error of -5.8 ps. At tt the same run gave 214 uA up
and down against 299 and 300 uA DC (build/run/loopdev/tt3), and the hand-built filter above with 214 uA
came within 17.4% of the tt step, with the model now the slower one (time scale 1.17). The pump
thus gives the loop 25 to 40% less gain at slow_hot than its DC current says, which the bandwidth figures
of the other benches should take into account.

## The filter fit with the reworked core

With the reworked core at tt, `Filter.fit` missed the .ac table of the filter cell and its loads by 5.37% rms
(limit 2%) from 100 kHz to 2 GHz, and by 3.8 to 4.7% from 100 kHz to 200 to 300 MHz (run filter_ac of
build/run/loopdev/tt3). The core's varactor slices hang on vtune behind 15 kohm tap resistors, so the load on
vtune is a lossy network with a corner near the R3-C3 pole, which the five-element filter cannot hold. The
bench now fits the table up to 50 MHz only (`fit_measured`), about ten times the bandwidth, and at tt the
fit held within 0.91% (run filter_ac of build/run/loop_h/tt).

## Runs

Design runs `python3 benches/loop.py --corner C --run build/run/loop_h/C --path two-run`, with the
extracted core and the other blocks as schematics. The model takes the pump's charge per unit of phase
error, the fitted filter and the held-vtune runs' Kvco.

| Corner | Run | Start | Time scale | Rise | Mean distance | model_err_pct |
|---|---|---|---|---|---|---|
| tt | loop_h/tt2 | 346.9 ps, −12.80 MHz | 1.042 | 0.3% | 5.1% | 5.1% |
| slow_hot | loop_h/slow_hot2 | −332.9 ps, +15.38 MHz | 1.017 | 9.4% | 2.9% | 9.4% |
| fast_cold | loop_h/fast_cold | 363.7 ps, −12.23 MHz | 0.987 | 0.1% | 3.4% | 3.4% |

No step crossed zero within the 30 cycles, so the zero-crossing and overshoot gaps were 0 at every corner,
and the mean distance set the tt and fast_cold figures.
