# cp: charge per pulse below the DC current

The loop takes charge per unit of phase error, not the pump's DC current. A run of the real detector and
pump into the filter, fed pairs of reference cycles with the feedback 0.1 and 0.3 ns late and early
(`pump_pulse`, in the loop and blocks benches, schematic), gives the slope of charge against error:

| Corner | Up | Down | DC at 0.5·vdd |
|---|---|---|---|
| tt | 213 µA | 225 µA | 298 µA |
| slow_hot | 179 µA | 227 µA | 262 µA |

So the loop sees 25 to 30% less gain than the DC figure gives, and more on the UP side. The model in both
benches takes the pulse figures, and its bandwidth falls by the same share. The dump buffer holds the dump
node within 42 mV of out with the full current one-sided (`benches/cp.sp`), so the steering itself does not
lose that much.

The main cause was the swing of the pump node, which had no drawn C2: each pulse charged the source's drain
node from the source's own current, and that charge went to `dump` when the pulse ended. With 0.5 pF of C2
in the filter (see the note on C2 at the pump node) the same runs give 249.5 and 261.9 µA at tt and 213.6 and
246.8 µA at slow_hot (`build/run/blocks/CORNER`, schematic). The UP side is still 14 to 19% below its DC
current, so the row stays open in `signoff/pending` as `pump_pulse_gain`.
