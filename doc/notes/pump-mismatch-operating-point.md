# pump bench: no operating point in half the mismatch samples

The pump bench finds each lock point's operating point from a transient's first point, with the filter
nodes held at the lock voltage by `.ic`. Under the kit's mismatch at tt (`signoff sim signoff/pll.toml pump
--corner tt --samples 10`, schematic), samples 1, 3, 4, 8 and 9 stopped there: dynamic gmin, true gmin and
source stepping all failed, every node came out NaN, and the bench exited 1. The five samples that ran gave
static phase errors of 9.4, 15.8, −8.5, −10.8 and 12.9 ps, and the nominal run −8.4 ps. The blocks bench's
charge-per-pulse deck failed the same way at fast_cold with no mismatch.

We gave every node of the operating-point decks a 1 TΩ path to ground (`.option rshunt=1e12`). Source
stepping then converged for sample 1 at 0.25·vdd, and for the blocks bench at fast_cold. At 1.2 V a shunt
draws 1.2 pA, against the pump's 10 nA leakage limit, and it moves the charge of one reference period by
6 zC, against the 0.3 fC of 1 ps of pump current.

Sample 1 still failed at 0.5·vdd. The bench now keeps the nodes of every operating point that it found and,
when a point fails, tries it once more with them as `.nodeset` (the held filter nodes left out). A point
that fails twice still fails the bench.

The charge-per-pulse run of the loop and blocks benches held its filter with `.ic` too, and at fast_cold it
found no operating point at a lock point of 0.72 V even with the shunts (`build/run/blocks/fast_cold`,
schematic). It now holds the pump node at the lock point through 1 GΩ from a source, which fixes the
operating point without `.ic`; near lock that path carries under 1 pA.
