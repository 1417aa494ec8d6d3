# PFD: upb and dnb alignment

## What was seen

With a 0.5/1 µm transmission gate in the complement leg and a 0.5/1 µm inverter in the true leg, `benches/pfd.sp` at tt showed up rising 8.6 ps before upb fell, and up falling 2.9 ps after upb rose.

## Cause

The pass gate passes the rising level mainly through its pMOS, which was too small, so the complement leg was slow on that edge and fast on the other.

## Fix

The legs were sized against each other (true-leg inverter 0.55/1.2 µm, pass gate 0.45/1.45 µm) with the weak cross-coupled pair kept at 0.15/0.3 µm. The misalignment is now within 0.5 ps at tt and fast_cold and within 3.1 ps at slow_hot.
