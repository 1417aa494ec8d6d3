# loop: fast_cold preset landed on the deck's own lock point

The fast_cold step starts with the feedback 0.34 ns late and vtune low. The preset was 60 mV below the lock
point of the tuning runs (0.7265 V in band 8). The whole deck, whose lane buffers, dividers and pump load the
core differently, reaches 6.4 GHz at 0.6699 V over cycles 8 to 31 of the step run
(`python3 benches/loop.py --corner fast_cold`, schematic), 57 mV lower. The preset of 0.6665 V was then only
3.4 mV from the deck's lock point, under the bench's 30 mV floor, and the bench stopped after 1,078 s of step
run. At tt and slow_hot the deck's lock point lies 40 and 15 mV below the tuning runs', and those presets are
high, so the gap adds to them.

The fast_cold preset is now 120 mV below the tuning runs' lock point, about 63 mV below the deck's.
