# loop: the tt step's graze of its final offset read as a zero crossing

## What was seen

In the clean-clone CI of 25d8b75 the loop bench's model comparison at tt printed `model_err_pct = inf`.
The log line reads "first zero crossing 27.78 against nan cycles": the transistor step from −334.7 ps and
+13.11 MHz crossed its final offset at 27.78 cycles, and the model did not cross its own within its 91
cycles (`build/signoff/pll/spec/loop/tt/command.log` of that CI). fast_cold and slow_hot gave 5.1% and
7.9%. Before the change tt gave 7.2% (design run of e6815d6).

The first version of this note and the pending row had the two the other way round, from a misreading
of that line.

## Cause

The transistor step settles onto its final offset (−8.03 ps, the mean of the last three cycles of run
`lock`) from below: −8.3, −8.0, −7.9, −8.1 ps in its last four cycles. It passes that offset by 0.1 ps,
0.03% of its start, at cycle 27.8. The model settles onto its own offset without passing it within 91
cycles. `measure.response_gap` counted any change of sign as a crossing, so a graze of a tenth of a
picosecond gave a zero gap of infinity. The final offset is itself a mean of three cycles from
another run, known only to a few tenths of a picosecond, so the graze carries no information. The
detector and pump change only moved the offset and with it where the graze fell.

## Fix

A response now counts as crossing zero only where it goes on past zero by more than 1% of its starting
error (`measure.ZERO_RESOLUTION`). The crossing time is the last sign change before that point. A real
overshoot that one response has and the other lacks still gives an infinite zero gap. The tests cover a
graze in either response and a real crossing that the other lacks.

The comparison was re-run offline on that CI's own step (`model_step.txt`) with the printed filter fit,
pulse currents, Kvco and frequency step. It gives the same gaps as the CI printed: timing 7.9%, rise
5.2%, overshoot 0.0% and area 4.7%. The zero gap is now 0, so `model_err_pct` is 7.9%, against the limit
of 20%. The loop bench itself was not re-run. fast_cold and slow_hot had no crossing in the transistor
step, so their gaps do not change.
