# PFD: stack mid nodes held above vdd

## What was seen

In the first version on `benches/pfd.sp` at tt, the reset AND was a static NOR of the two isolated flip-flop outputs. The mid node of its pMOS pull-up stack (`rnora`) reached 1.505 V and stayed between 1.37 and 1.5 V for the whole cycle, so the lower pMOS saw 1.5 V from source to drain while the NOR output was low. The precharge stack of the TSPC stage (reset pMOS in series with the clock pMOS, mid node `aup`) showed the same effect at 1.41 to 1.43 V during every reset. Both are above the 1.45 V limit once scaled to fast_cold.

## Cause

Both gates of the stack rise at the same moment (at reset), and the channel charge of the two pMOS devices is dumped into a node that then has no path to either rail. It is clamped only by the p+/n-well junction, about 0.3 V above vdd, and leaks away far more slowly than one reference period.

## Fix

- The AND is now a pass-gate NAND built twice with the roles of up and dn swapped, plus two parallel pull-ups. Every node in it is driven in every state.
- The reset pMOS was removed from the precharge path. The precharge pMOS (0.3 µm) now loses to the 1.5 µm reset nMOS when reset and a low clock overlap, which happens only at phase errors near half a period.

On `benches/pfd.sp` the worst node excursion against the opposite rail (`vpeak_v`) is now 1.33 V at tt and 1.40 V at fast_cold.
