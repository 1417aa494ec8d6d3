# Oscillator noise: Γ_dc and the drift under the kicks

Γ_dc, the cycle mean of the ISF, sets how much of a device's flicker reaches the phase (the baseband part of
the estimate). A symmetric LC swing has Γ_dc near 0. The blocks runs gave −0.021 to −0.034, and the value
moved between runs and with the fit's settings, so we refitted the kicks of the three blocks runs of the
extracted core before this change (tt band 6 at 0.595 V, slow_hot band 7 at 0.539 V, fast_cold band 4 at
0.627 V; the main runs are kept in `build/run/noise15/refit/CORNER`).

## What we saw

With the phase drift fitted as a quadratic, as it was, Γ_dc was not resolved. Its standard error from the
least-squares covariance was 0.011 to 0.020, as large as the value. It changed sign with the number of
harmonics, and the two halves of the kicks disagreed:

| Corner | 3 harmonics | 5 harmonics (the estimate's) | First half, second half (3 harmonics) |
|---|---|---|---|
| tt | +0.005 ± 0.025 | −0.026 ± 0.015 | +0.016, −0.016 |
| slow_hot | +0.005 ± 0.019 | −0.021 ± 0.011 | +0.013, −0.012 |
| fast_cold | +0.006 ± 0.029 | −0.034 ± 0.020 | +0.016, −0.016 |

A smooth term in the kick index, added to the common offset of the step fit, was significant at every
corner: a quadratic of +11.7 ± 3.4 mrad at slow_hot. The per-kick steps carried a slow trend, and that trend
came from the phase fit. The frequency was still settling through the 110 cycles of kicks (the wells and
their bias taps recover from the start-up for several nanoseconds), and its phase had more curvature than a
quadratic can take. The rest went into the kicks' time shifts and, through the alternating charges, into
the ISF's mean. This is a settling error that the fit let through, not noise of the simulation.

## The fix

The phase fit now carries a drift polynomial of order 4 (`DRIFT_ORDER`). On the same three runs:

| Corner | Γ_dc, 3, 4, 5 harmonics | Halves | Scatter | Crossing residual | Mean sensitivity, before and after |
|---|---|---|---|---|---|
| tt | +0.003, +0.006, +0.004 (± 0.009) | −0.001, −0.003 | 6.9% to 3.5% | 6.7 to 3.9 fs | −0.095 to +0.013 rad/pC |
| slow_hot | +0.003, +0.003, +0.001 (± 0.006) | +0.001, −0.002 | 4.9% to 2.4% | 6.3 to 4.3 fs | −0.089 to +0.004 rad/pC |
| fast_cold | +0.002, +0.013, +0.009 (± 0.013) | −0.003, −0.003 | 8.5% to 4.9% | 6.8 to 3.6 fs | −0.115 to +0.026 rad/pC |

Order 5 changed nothing further. The rms sensitivity moved by under 1.5%, so the white parts stay as they
were. q_max, read at the fit's peak, rose by 14% (240 to 274 fC at slow_hot), and Γ_rms with it (0.588 to
0.671), because the drift had flattened the fitted peak.

A test puts a frequency settling of 0.2 rad in all, with a 40-cycle time constant, under 24 kicks. The order-4
fit recovers every step within 0.3 mrad and Γ_dc within 0.01. The quadratic fit misses a step by more than
1 mrad.
