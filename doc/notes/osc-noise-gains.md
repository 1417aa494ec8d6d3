# Oscillator noise: the varactor gains against vtune's

Each varactor slice is a pMOS whose gate sits on vtune and whose source, drain and well sit on a well
node, AC-coupled to the tank and fed from a bias tap. Its capacitance follows the gate-to-well voltage, so
the wells of all slices together move the frequency as vtune does, with the opposite sign. The estimate
needs each control group's gain for the varactor path of the noise, and this identity is the check on them.
A run fails when the groups' gains sum to a value more than 10% away from vtune's.

## The fault

The blocks bench at slow_hot (band 7, 0.539 V, extracted core) gave about −298 MHz/V for the groups, against
the tuning curve's 246 MHz/V there, 21% off. The gains came from one least-squares fit of the per-cycle frequency at the
end of the main transient, over a 100 µA step into `ct`, an 8-cycle current step on each group in turn and
a 10 mV step of vtune, with each group's mean well voltage as a regressor. We refitted the same run
(kept in `build/run/noise15/refit/slow_hot`) in several ways:

| Refit of the same run | Groups together | vtune |
|---|---|---|
| as the bench did | −295 MHz/V | 243 MHz/V |
| vtune as its mean over each cycle | −302 | 261 |
| cycle across the vtune step left out | −278 | 254 |
| a linear drift after the `ct` step added | −385 | 254 |
| drift terms up to the cube added | +444 | −30 |

The sign convention was right and no group was counted twice: three groups of two wells each, each well
once, and a negative sum is what the identity asks for. The fault was in the steps. The wells ramp through
15 kΩ with a time constant near 18 cycles, so no group's 8-cycle window settled. Meanwhile the `ct` step had
moved every well by 3 to 5 mV and the tank's amplitude by 3%, and both still relaxed through the group
windows. The fit took all of this as instantaneous and attributed part of the relaxation to the wells.
The vtune regressor was also a step at the cycle's midpoint, so the cycle that straddled the step was an
outlier of −1 MHz. The fit's result therefore turns on which slow terms it is given.

## The fix

The gains now come from static runs. One ngspice process runs six short transients from the same `.ic`
and with the same fixed step (T/100): a reference, one run for each group with a DC current into its wells,
one with vtune 10 mV higher and one with 100 µA into `ct`. Each starts from its own operating point, so its
DC shift is already settled, and the start-up that all six share cancels in the cycle-by-cycle difference
against the reference. The group currents are drawn out of the wells, sized from the DC probe for a
10 mV fall, which moves the group's tap as well. They move the other groups' taps through the bias string,
so the group gains solve the 3 × 3 set of the group runs. vtune's and the centre tap's gains are what is
left of their runs once the wells' part is taken off. Cycles 16 to 24 are counted.

We first checked the windows on the extracted core at slow_hot with wells raised by 20 mV
(`build/run/noise15/val-slow_hot-b7` and `-b8`, 48 settling cycles, each 8-cycle window in turn):

| Point | Cycles 8 to 16 | 16 to 24 | 48 to 56 | Curve's Kvco |
|---|---|---|---|---|
| band 7, 0.539 V: groups, vtune | −247.9, 245.9 MHz/V | −246.4, 248.0 | −247.2, 247.3 | 246 |
| band 8, 0.702 V: groups, vtune | −281.5, 288.9 MHz/V | −287.1, 282.7 | −285.4, 284.2 | 288 |

From cycle 16 on, each group's gain stays within 2 MHz/V and the sum within 1.6% of vtune's. vtune's own
gain matches the slope of the blocks bench's tuning curve within 2%. At band 8 the lowest slice gains
+25 MHz/V, because it is depleted past its step there and only its well junction still acts.

The tt blocks run with those steps (`build/run/noise15/blocks-tt`, first code) then missed by +6.6% at band 8,
0.890 V, where the tuning curve bends (Kvco 196 MHz/V, against 271 over the window's upper part). Raising the
wells by 20 mV samples the curve below the lock point, and vtune's 10 mV step samples it above. The wells
now fall by 10 mV, so both secants span the same 10 mV on the same side. At that point the sum then came
within 0.4% of vtune's (−189.6 against 188.9 MHz/V, cycles 16 to 24, `build/run/noise15/val2-tt-b8`).

The static runs cost about 55 s of CPU, and the main transient lost its 45 cycles of steps (about 40 s).
The static `ct` gain, −21.8 MHz/mA at band 7, is 12% above the old fit's −19.5.
