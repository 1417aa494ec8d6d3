# lpf: phase margin at the top of the gain spread

## What was seen

With a drawn C2 and C3 of 0.1 pF each and C1 of 25 pF, `benches/lpf.sp` gave 65° at tt, but 56.3° at slow_hot with Kvco 312.5 MHz/V (the 25% high end), against 57°. The capacitance seen by the pump node was 0.63 to 0.77 pF.

## Cause

R1 is fixed by the bandwidth, so the second pole sits at 1/(2π·R1·C) with C the capacitance seen besides C1. With 0.75 pF that pole is only about three times the crossover at the high end of the spread, where slow_hot's R and C also raise the bandwidth by 8%. A larger C1 helps little, because the crossover then moves away from the middle of zero and pole.

## Fix

C2 and C3 were taken out. The pump's output and the switches give the second pole and the varactors the third, and the capacitance seen fell to about 0.5 to 0.57 pF. C1 went to 21.6 pF to stay near 40 times that.
