# pump: fast_cold sample 9 lost no edge when run again

In the clean-clone CI of commit 47a46e8, the lock run of fast_cold mismatch sample 9 stopped with no feedback edge within half a period of a reference edge (note "pump: two fast_cold mismatch samples gave no value on the extracted core"). We ran the old bench (`git show HEAD:benches/pump.py`) once more on the present tree, `--corner fast_cold --seed 9`, in `build/run/pump_h/old_fast_cold_seed9` (schematic pump, extracted core, behavioural oscillator). We take sign-off's sample 9 to carry seed 9, as its seeds run from 1 to 10.

## What the waveforms show

Every operating point was found at the first try, so none of the bench's retries with another point's node sets was used.

| Lock point | Reference edges | Feedback edges | Feedback period | Largest error | Last ten cycles |
|---|---|---|---|---|---|
| 0.25·vdd | 40 | 40 | 4.99987 to 5.00096 ns | 11.2 ps | 10.81 ps |
| 0.50·vdd | 40 | 40 | 4.99992 to 5.00080 ns | 8.9 ps | 8.72 ps |
| 0.75·vdd | 40 | 40 | 4.99991 to 5.00065 ns | 6.9 ps | 6.75 ps |

The error rises smoothly from −0.4 ps at the first edge to its final value, vtune moves by less than 7 mV, and the oscillator's phase node by less than 0.0024 of a feedback cycle. A cycle slip needs the phase to move by half a cycle (2.5 ns) against the reference, so this run is far from one. The bench gave `spe_ps` = +10.81 ps and `spur_dbc` = −69.7 dBc.

## Conclusion

The loss did not come back, so it was not a loss of lock of this sample's circuit. The PFD, pump and filter cells and the extraction step are as they were at 47a46e8 (the extraction step's later change only tidied its return value). The CI run took sign-off's own header and netlist where this one took `benches/corner.py`'s header and the cells joined by `sim.from_corner`, and its retries started failed points from another point's node sets. We have no CI waveforms or logs, so we cannot say which of these broke the run. A missing edge from a run that started at a wrong operating point would fit what sample 3 showed (NaN after a node set from another point), but it is not proven. The new bench drops the retries and the lock run (notes "pump: static phase error from the charge balance" and "pump: operating points with the PFD preset"), and its fast_cold sample 9 is in the former's results.
