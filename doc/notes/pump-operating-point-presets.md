# pump: operating points with the PFD preset

## What was seen

At fast_cold mismatch sample 3 the PFD's dynamic TSPC nodes (`qbup`, `qbdn`) have no DC state while the clocks are low. ngspice then fell back to its transient operating point, which ignores `.ic`, and the bench's retries gave that point's nodes as `.nodeset` to the next deck, which went to NaN (design review DR-40).

## Fix

- Every charge deck presets the PFD idle with both inputs low, by `.ic` on its flip-flop, split and reset nodes. The nodes and values are those of the loop bench (`PFD_PRESETS`) and of the table in the PFD's note.
- C1 is held at the lock point by a source, and the pump node and vtune reach it through R1 and R3, so the filter needs no `.ic`.
- A deck whose log holds `Note: Transient op started` fails with the reason, whether or not the ramp then converged.
- The first time point of every preset node is read back, and a node more than 10 mV off its preset fails the run with the node and its value.
- The 1 TΩ shunts, the second try without them and the node sets from another point are gone. A point that finds no operating point fails the run.

`tests/cases/pump_op_fallback.log` is ngspice's log of a fallback that converged (the bias bench at slow_cold), and `pump_op_fallback_failed.log` one that did not (the tt charge deck at 0.25·vdd with gmin and source stepping switched off, `build/run/pump_h/fallback_capture`). `pump_op_direct.log` is that deck as the first batch of runs ran it, and the tests read all three.

## Result

In the 33 design runs of `build/run/pump_h` (three corners, nominal and seeds 1 to 10, schematic pump with the extracted core) every one of the 99 charge decks found its operating point by dynamic gmin stepping, with every preset node within 10 mV. None fell back to the transient ramp. Fast_cold sample 3 found its point at 0.25·vdd at the first try.

We also ran the tt and fast_cold sample 3 decks at 0.25·vdd with the `.ic` line left out (`build/run/pump_h/fallback_capture`). Both converged by source stepping, after both kinds of gmin stepping failed, so the presets are what lets dynamic gmin stepping succeed.
