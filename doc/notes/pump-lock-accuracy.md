# pump: static error wandered with ngspice's default tolerance

## What was seen

The first lock runs of `benches/pump.py` at tt (160 reference cycles, maximum step 50 ps, default reltol) never settled. At 0.5·vdd the error wandered between 1 and 11 ps with a period near 30 cycles. At 0.25·vdd it sat at 5 ps for 40 cycles and then climbed to 15 ps. A copy of the same deck with four 0 V probe sources in series stayed at 5 ps for all 72 cycles, so the circuit was the same and the solution was not.

## Cause

With reltol at 1e-3, a step may end with an error near 0.3 mV on a 0.3 to 0.9 V node. On C1 (21.6 pF) that is 6 fC, the charge of 20 ps of pump current, and the static error is a charge balance of a few femtocoulombs a cycle.

## Fix

The lock deck runs with reltol at 1e-4. At fast_cold that alone stopped the operating point (timestep too small at the first point). With vntol at 10 µV and abstol at 0.1 nA as well it converged at one point and failed at the next, so the bench now finds a first operating point at the default tolerance (the first point of a 2 ps transient, because a plain op ignores `.ic`) and gives every node to the lock run as `.nodeset`. The same 0.25·vdd run then rises smoothly to 10.8 ps and stays within 0.4 ps of it for 40 cycles; with 2e-4 it reached 10.0 ps with 0.3 ps of jitter. Both runs took about 2.8 s of CPU a reference cycle on the shared machine. The bench runs 40 cycles and judges the mean of the last 10, which must agree with the 10 before within 0.5 ps.

The dump buffer of the first class-AB cut (0.5 pF Miller capacitors, 2 pF on `dump`) settled a 20 mV step on `out` in about 20 ns with ringing. It now has 0.25 pF and 1 pF and settles in about 15 ns, which we changed while chasing the wander before the tolerance was found.

The loop bench runs with the default reltol, so its static error at the picosecond level carries the same doubt.
