# cp bench: node list named two devices

The pump deck's stress check loops over the pump's internal nodes and keeps the highest and lowest voltage
of each. Its list still held `b_sx` and `b_sy`, which became the names of the floating pair's devices when
the dump buffer was made class AB. ngspice then printed twelve "RHS invalid" errors in every run, and the
node extremes left those two nets out without failing. The list now takes `b_y2` and `b_tn`, the nets of
the class-AB stage that it did not hold, and the tt run gives no error, with the same extremes as before
(1.290 to 1.303 V and −0.060 to −0.056 V, `build/run/cp/tt`).

The same change added the output range to the deck: `out` where each source has fallen to half its
current at vdd/2, 0.079 V for DN and 1.179 V for UP at tt. The logic bench's plant clamps vtune there.
