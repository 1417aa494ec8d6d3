# PFD: clock feedthrough on the dynamic node

## What was seen

In the first version on `benches/pfd.sp` at tt, the dynamic node `qbup` rose to 1.418 V on every rising clock edge before it discharged. At fast_cold that would be near 1.5 V across the gate of the inverter that reads it.

## Cause

`qbup` floats high before the edge, and the rising clock couples into it through the gate-drain overlap of the 1 µm clock nMOS at its top. The node has only a few fF.

## Fix

The clock nMOS was cut to 0.6 µm, and the inverter that reads `qbup` grew to 0.8/1.6 µm, which adds capacitance to the node. In the present cell `qbup` peaks at 1.32 V at tt and 1.38 V at fast_cold on `benches/pfd.sp`. Moving the clock device to the bottom of the stack was not taken, because the mid node would then share its charge with the floating `qbup` while the clock is low.
