# PFD: reset width spread over the corners

## What was seen

The reset loop of the first version was gates only (a NAND and three inverters). `benches/pfd.sp` gave a reset width of 232 ps at fast_cold, 325 ps at tt and 466 ps at slow_hot. Gate delay moves by a factor of 2.0 between these two corners, which is the whole 200 to 400 ps window, so no single sizing fits.

A second try put an rppd-MIM RC between two inverters. The RC itself moved by only 1.3 to 1.4 times, but the inverter that sensed the slow ramp took 51 ps at fast_cold and 142 ps at slow_hot, so the loop still spread by a factor of 2.0.

## Cause

An inverter on a slow ramp switches when the ramp meets its trip point, and its output then rises with little overdrive. The trip point and the drive at low overdrive both move with the corner, and the slow ramp turns that movement into time.

## Fix

The RC node is now the reset net itself and drives the 1.5 µm reset nMOS gates directly. The loop ends when the ramp passes the nMOS threshold, and in these corners the threshold moves little because process and temperature shift it in opposite directions. On `benches/pfd_loop.sp` the step from the RC driver to `xup` falling (`stage_rc_ps`) takes 91, 120 and 156 ps at fast_cold, tt and slow_hot (a factor of 1.73), while the gate stages of the loop take 132, 185 and 264 ps (a factor of 2.0). The resistor (`Xrdelay`, w 0.5 µm, l 6.7 µm) sets the width. The aligned reset width on `benches/pfd.sp` is now 210, 283 and 390 ps, which fits the window with about 10 ps to spare at each end (see `pfd.md`).
