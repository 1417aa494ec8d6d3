# pump: a large offset did not settle in 40 cycles

## What was seen

CI failed on the pump fault (`tests/faults/cp_replica_one_finger.patch`). On the faulted copy at slow_hot the bench stopped at the 0.75·vdd point with "the error still has -72.84 ps to go" and exited with 1. signoff counts a run without a value as an error, never as a catch, so the fault was not caught although the spur at the two other points was -39.2 and -36.0 dBc against -42. The same run on this machine (`/tmp/fcp`, schematic) repeated it.

## Cause

Every lock run starts at zero phase error. With the UP source at twice the DN current the error has to travel more than 300 ps, which takes several filter time constants (58 cycles), and 40 cycles leave too much of the approach for the extrapolation.

## Fix

- We first ran such a point again for 120 cycles. At slow_hot it still moved by 3.4 ps every ten cycles (stretches of -326.97, -323.38 and -319.95 ps, a ratio of 0.96 from one stretch to the next), so the faulted point has a slow mode of its own, and the second run only cost 300 to 400 s of CPU a point. It was dropped.
- A point whose error has not settled after 40 cycles now gives no static error, and the bench prints no `spe_ps`, with `unsettled_points` counting such points. The row then has no value, which fails. The spur is still taken from the ripple of the last ten cycles, and the bench exits with 0.
- The nominal design settles within 40 cycles at every point and corner, so its runs and figures do not change.

With C2 in the filter (see the note "lpf: C2 at the pump node") the same fault no longer reaches the spur row, which is recorded in `signoff/pending`.
