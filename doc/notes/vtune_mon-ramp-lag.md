# vtune_mon: the 2 µs ramp reads more hysteresis than is there

The first monitor testbench ramped vtune at 0.5 mV/ns and took each trip point where the output crosses vdd/2. At tt it read 16.6 mV (low) and 15.7 mV (high), while a slow-ramp testbench (10 mV/µs) read 10.3 and 9.9 mV for the same cell. Each trip is late by about 3 mV, which is 6 ns of decision time.

The hysteresis switch acts only after the second-stage output has reached the threshold of the first inverter. Until then the chain is linear, and a ramp through a linear chain arrives late by the sum of its time constants. A probe at tt on an earlier sizing of the same topology put these at about 1.7 ns for the first stage, 2.3 ns for the second stage and about 2 ns for the inverters, the switch and the regeneration. The first stage gains only about 10 because the lv nMOS mirror at L = 0.5 µm has little intrinsic gain.

On earlier sizings we tried 1.5 times the tail current, twice the second-stage current and a short second-stage load. None of these moved the lag by more than 0.5 mV, and the short load moved the low trip centre by 4 mV, so all three were dropped. The lag stays. `benches/vtune_mon.sp` now crosses every threshold at 10 mV/µs by default, which gives the static hysteresis (8.6 to 11.7 mV over the three corners with four comparators). Run at `slope=5e5` (0.5 mV/ns) it reads 13.0 to 18.0 mV, the static value plus the lag on both edges. In the loop the comparators are read 2 µs after `hold` falls and vtune moves far slower than 0.5 mV/ns in lock, so a few nanoseconds of decision time do not matter there.
