# PFD: reset width spread over the corners

## What was seen

The reset loop of the first version was gates only (a NAND and three inverters). `benches/pfd.sp` gave a reset width of 232 ps at fast_cold, 325 ps at tt and 466 ps at slow_hot. Gate delay moves by a factor of 2.0 between these two corners, which is the whole 200 to 400 ps window, so no single sizing fits.

A second try put an rppd-MIM RC between two inverters. The RC itself moved by only 1.3 to 1.4 times, but the inverter that sensed the slow ramp took 51 ps at fast_cold and 142 ps at slow_hot, so the loop still spread by a factor of 2.0.

## Cause

An inverter on a slow ramp switches when the ramp meets its trip point, and its output then rises with little overdrive. The trip point and the drive at low overdrive both move with the corner, and the slow ramp turns that movement into time.

## Fix

The RC node is now the reset net itself and drives the 1.5 µm reset nMOS gates directly. The loop ends when the ramp passes the nMOS threshold, and in these corners the threshold moves little because process and temperature shift it in opposite directions. On the reset-loop figures of `benches/pfd.sp` the step from the RC driver to `xup` falling (`stage_rc_ps`) takes 91, 120 and 156 ps at fast_cold, tt and slow_hot (a factor of 1.73), while the gate stages of the loop take 132, 185 and 264 ps (a factor of 2.0). The resistor (`Xrdelay`, w 0.5 µm) sets the width. With l = 6.7 µm the aligned reset width on `benches/pfd.sp` was 210, 283 and 390 ps, which fit the window with about 10 ps to spare at each end.

## Margin left open

The margins of about 10 ps at fast_cold and slow_hot were looked at again. Even a pure rppd-MIM delay spreads by 1.49 between these two corners, because slow_hot takes both passives at their worst case (286 against 234 ohm per square, and the MIM 10% high against 10% low). The gate stages of the loop spread by 2.0. The window allows a ratio of 2.0 at most, and the present loop has 1.86 for the aligned pulse. Shifting gate delay into the RC moves the ratio only toward 1.8 at the same tt width, which does not buy the margin.

The late input's pulse with a 50 ps lead is 9 to 12 ps shorter than the aligned one. After the pump-alignment change (see "PFD: upb trailing up under the pump's gates") it was 199.6 ps at fast_cold, just outside the window, so we lengthened the resistor to 7 µm. In a scratch copy of the PFD deck with the aligned, ±50 ps and pump-loaded copies, the aligned width is now 211, 285 and 392 ps and the late input's pulse 202 ps at fast_cold. The margins are now 2 ps at fast_cold and 8 ps at slow_hot. A width set by a delay that does not follow the passives' corner is the remaining option, and the item stays open.
