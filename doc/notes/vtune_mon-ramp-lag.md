# vtune_mon: the 2 µs ramp reads more hysteresis than is there

`benches/vtune_mon.sp` ramps vtune at 0.5 mV/ns and takes each trip point where the output crosses vdd/2. At tt it reads 16.6 mV (low) and 15.7 mV (high), while the same cell in `benches/vtune_mon_static.sp` (10 mV/µs) reads 10.3 and 9.9 mV. Each trip is late by about 3 mV, which is 6 ns of decision time.

The hysteresis switch acts only after the second-stage output has reached the threshold of the first inverter. Until then the chain is linear, and a ramp through a linear chain arrives late by the sum of its time constants. A probe at tt on an earlier sizing of the same topology put these at about 1.7 ns for the first stage, 2.3 ns for the second stage and about 2 ns for the inverters, the switch and the regeneration. The first stage gains only about 10 because the lv nMOS mirror at L = 0.5 µm has little intrinsic gain.

On earlier sizings we tried 1.5 times the tail current, twice the second-stage current and a short second-stage load. None of these moved the lag by more than 0.5 mV, and the short load moved the low trip centre by 4 mV, so all three were dropped. The lag stays. We keep the slow-ramp deck so that the static hysteresis is on record beside the ramp figure. In the loop the comparators are read 2 µs after `hold` falls, so a few nanoseconds of decision time do not matter there.
