# pump: two fast_cold mismatch samples gave no value on the extracted core

In the clean-clone CI of commit 47a46e8 the pump bench ran its 30 mismatch samples on the extracted core.
Many fast_cold samples needed the bench's retries for their operating points, and two ran out of them.
Sample 3 found no operating point at 0.25·vdd, with the shunts, without them, and from another point's
nodes. Sample 9's lock run lost its feedback edge. The other 28 lie within −18.9 to +26.4 ps.

Sample 3's deck, run again outside sign-off with one ngspice thread, goes to NaN on every node at the first
transient point ("trouble with node en"), so it is no slow convergence. Raising `itl1`, `gminsteps` and
`srcsteps`, or holding `ct` to vdd through 1 GΩ, changed nothing. The cause is not found and there is no
fix yet: the row stands in `signoff/pending` as `pll:spec:static_phase`.
