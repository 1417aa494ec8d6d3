# loop: the tt step gave no zero crossing after the detector and pump change

## What was seen

In the clean-clone CI of 25d8b75 the loop bench's model comparison at tt printed `model_err_pct = inf`. The
transistor step from −334.7 ps and +13.11 MHz did not cross zero within its 30 cycles, while the model
crossed at 27.78 cycles (`build/signoff/pll/spec/loop/tt/command.log` of that CI). fast_cold and slow_hot gave
5.1% and 7.9%. Before the change tt gave 7.2% (design run of e6815d6).

## Cause

Not traced. The change moved the nominal static phase error at tt from +4.0 to +6.1 ps and made the
detector's `up` edge rise later by design (skew 3.1 ps at tt). Both move the level at which the step
settles, and a step that ends a few picoseconds off zero can miss its first crossing in 30 cycles. This
is a guess, not a finding.

## Fix

None yet. The row is pending (`pll:spec:model_agreement`). Whether the bench should take the crossing
against the run's own final offset, or the loop now settles more slowly, must be read from the tt
run's waveforms first.
