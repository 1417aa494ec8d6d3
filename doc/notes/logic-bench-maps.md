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
