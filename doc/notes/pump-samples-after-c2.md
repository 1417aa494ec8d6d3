# pump: mismatch samples after C2

## What was seen

The first `signoff sim signoff/pll.toml pump --samples 10` runs after C2 was added to the filter (`build/run/samples_first/CORNER`, schematic) gave -17.8 to +16.1 ps at tt, but no figure from several slow_hot and fast_cold samples:

- slow_hot samples 8, 9 and 10 stopped at the 0.5·vdd point with "the error is not settling". Their last three stretches turned back after the overshoot by 0.57, 1.24 and 0.70 ps, above the 0.5 ps the bench accepted.
- fast_cold samples 1 and 4 found no operating point at 0.25·vdd, neither from scratch nor from the nodes of the 0.75·vdd point.
- Five slow_hot samples and two fast_cold samples ran past the bench's 20 minutes, because the two corners' twenty runs shared eight cores with other work.

## Cause and fix

- With C2 the margin is 58 to 64° instead of 68 to 72°, so the error overshoots and then wanders by about a picosecond over ten cycles. The same three decks run for 120 cycles (`/tmp/ring`, not kept) ended at -13.4, 24.6 and 14.0 ps, within 1.3 ps of their third stretch (-14.5, 25.9 and 14.7 ps). A second batch (`build/run/samples/C`) showed three more slow_hot samples stopped the same way: two turned back by 0.77 and 0.79 ps, by more than 0.8 times the change before, which the bench also refused, and one moved by 0.11 ps after a change of 0.00 ps.
- The bench now takes the last stretch as the static error when the last change turns back by at most 2 ps (`RING_LIMIT`), whatever the change before, or when it goes on the same way by at most 0.4 ps (`DRIFT_LIMIT`), which leaves under 2 ps even at the filter zero's 58-cycle time constant. A geometric approach is extrapolated as before. The static error then stands within about 2 ps, against a row of ±30 ps. Tests plant four of the stretch patterns seen, a larger turn back (2.5 ps) and a slow change of 0.5 ps either way.
- Applied to the saved lock runs of every sample, the ten samples give -17.8 to +16.1 ps at tt, -18.7 to +26.3 ps at slow_hot and -14.5 to +10.6 ps at fast_cold.
- As in the detector and pump's charge-per-pulse run, the 1 TΩ shunts on every node stopped the operating point at fast_cold. The two failed decks converge without them, so the bench tries again without the shunts before it takes another point's nodes.
- The pump bench may take 30 minutes.
