# cp: charge per pulse below the DC current

The loop takes charge per unit of phase error, not the pump's DC current. A run of the real detector and
pump into the filter, fed pairs of reference cycles with the feedback 0.1 and 0.3 ns late and early
(`pump_pulse`, in the loop and blocks benches, schematic), gives the slope of charge against error:

| Corner | Up | Down | DC at 0.5·vdd |
|---|---|---|---|
| tt | 213 µA | 225 µA | 298 µA |
| slow_hot | 179 µA | 227 µA | 262 µA |

So the loop sees 25 to 30% less gain than the DC figure gives, and more on the UP side. The model in both
benches takes the pulse figures, and its bandwidth falls by the same share. We have not found the cause. The
dump buffer holds the dump node within 42 mV of out with the full current one-sided (`benches/cp.sp`), so
the steering itself should not lose that much; the mirror gate's 4 pF filter and the switch drivers' edges
are the next places to look. The row stays open in `signoff/pending` as `pump_pulse_gain`.
