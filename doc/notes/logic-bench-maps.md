# logic bench: band maps that tripped the dead-tank check, and a second harness

The first maps for the band-miss cases had an even step of 25 MHz and 12.5 MHz, so that a band and its
neighbour could both miss 6.4 GHz. Both cases ended in `cal_fail` with cause 1: the first two trial codes
are four steps apart, 100 MHz or 2 counts, and the dead-tank check asks for 3. The logic was right and the
maps were not ones the oscillator can have. The maps now keep a 65 MHz step everywhere except between
bands 8 and 9, which the case is about.

In the same run the cases that try both divider start states gave the same band sequence in both. The
second harness of a case started a second clock on `clk_ctl` and a second plant while the first ones still
ran. Each harness now cancels its clock and plant when it is done, and the two start states differ as
they should (one retry in one state, none in the other).

The drawn core later showed that such steps are real (26 to 45 MHz at vmid over the three blocks runs), and
that it was the check that was wrong (note "logic: a healthy drawn core failed its dead-tank check").

With the search that counts codes 0 and 15 first, `band_miss_12mhz` and `accept_window_step` needed no retry
in either start state. The two start states gave different counts for codes 0 and 15, placed different
windows and counted band 9 at different points, and band 9 read 127 in both. Codes 0 and 15 of these maps now
sit on whole counts (139 and 120), which read the same in both start states, so both place the same window
and band 9 is counted at the same point, where it reads 128 in one state and 127 in the other. Each case then
needed a retry in one start state, and `start_timing` saw a retry and a return in one.
