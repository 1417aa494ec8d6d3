# Comparing the model with the transistor step

The loop bench compares the model's step response with a whole-deck transistor run of the same step over
the first 30 reference cycles (150 ns). Both start from the same phase error at the stepped comparison and
the same vtune preset, and the model takes the pump currents, the fitted filter and Kvco that the bench
measured at that corner. The figure `model_err_pct` is the largest of these gaps:

- timing: the time scale that best maps the model's response onto the transistor's over the stretch, as
  its distance from 1, and the first zero crossing, when the transistor's response has one, as a fraction
  of its own time;
- peaking: the largest excursion past the start and the largest overshoot past zero, as fractions of the
  starting error.

Each response has its own final offset removed before this. For the transistor run it is the mean error
over the last ten cycles of the settling run, which has the same detector and pump on transistors; for the
model it is the mean of its own last ten cycles after 400 cycles.

## Why not the mean over the stretch's last cycles

We first removed each run's mean over the last five cycles of the stretch. After 150 ns the response is
still on the slow tail of the filter's zero near 0.43 MHz: with the tt filter (R1 13.65 kohm, C1 27.1 pF,
C2 0.233 pF, R3 2.38 kohm, C3 0.278 pF as fitted), 299 uA and 250 MHz/V, the model's error from a 400 ps,
+60 mV start still stands at -85 ps at cycle 30, against -0.4 ps after 400 cycles (model figures). Taking
-87 ps off moved the zero crossing onto the flat bottom of the overshoot, where a picosecond of ripple
shifts it by cycles. The settled offset removes only the static error that the model does not have.

## Why the starts make the frequency error grow the phase error

The time of a type-2 loop's response moves less than its gain: 30% more loop gain sped the response up by
only 17.5% (time scale) and 18.0% (zero crossing) from a start with the feedback late and vtune 60 mV high,
where the frequency error shrinks the phase error first (model figures, same values as above). A model 30%
off would then pass the 20% row. With the frequency error pushing the same way as the phase error (the
feedback late with vtune low, or early with vtune high) the loop has to turn the frequency round before
the phase, and the same 30% shows as a time scale of 27.9% (1.3 times the gain) and 63.6% (0.7 times).
Every corner's start is of that kind, and `tests/test_loop.py` holds the bench's starts to it.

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

## Open: the filter fit with the reworked core

With the reworked core at tt, `Filter.fit` misses the .ac table of the filter cell and its loads by 5.37% rms
(limit 2%) from 100 kHz to 2 GHz, and by 3.8 to 4.7% from 100 kHz to 200 to 300 MHz (run filter_ac of
build/run/loopdev/tt3). The core's varactor slices now hang on vtune behind 15 kohm tap resistors, so the
load on vtune is a lossy network with a corner near the R3-C3 pole, which the five-element filter cannot
hold. Until the model's filter can take that branch, the bench prints the transistor figures and then fails
on the model comparison, so `model_err_pct` is not given.
