# Bias: meter currents drifting under plain trap

After the PTAT loop was added, `benches/bias.sp` at tt reported `t_settle_ns` = 1416 (1.4 µs) and 2367 at fast_cold. The current in the zero-volt meter of `ib_cp` crept from 19.58 to 19.80 µA over 2.5 µs, while every node voltage stood still to 1 µV and the drain currents of the load diode and of the output devices stayed at 19.90 µA.

The meter and the device currents must be equal, so the difference was numerical. With `method=gear` the meter matched the device from 0.55 µs on. Removing the 0.5 pF capacitor on `psum` reversed the sign of the error, so it comes from trapezoidal integration of that node's capacitor current.

We kept trap with damping, `xmu = 0.4`. The meter then matches the device current to 0.01% and `t_settle_ns` is 298 at tt. `xmu = 0.45` stopped on a time step near 1.2 µs at slow_hot.
