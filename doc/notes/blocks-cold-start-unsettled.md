# blocks: a loop that never settled stopped the whole bench

The first CI run with the cold start (commit 05cc9fe, clean clone) failed in its faults. The R1 fault
(`lpf_r1_decimal`) leaves about 12° of margin, so the model's loop still rang at 12 to 19 ps after the
1,000 reference cycles of the cold-start settling. `model/coldstart.py` raised, the blocks bench exited with
1 at all three corners, and sign-off saw no `pm_deg` at all, so the fault counted as not caught although
the margin it aims at was printed at 11.4 to 12.8° in the same runs.

A run that does not settle now raises `NotSettled`, and the blocks bench logs it and prints no
`cold_lock_us`, so the cold-start row fails for want of a figure while every other figure is still printed.
Any other error in the cold start still stops the bench. A test plants a loop that never settles.
