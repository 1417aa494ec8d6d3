# div16_tspc: reset release racing the first clock edge

## What was seen

At slow_hot `benches/div16_tspc.sp` reported `tck_to_out_ps = 1661` at 3.2 GHz against 726 at tt, about three clock periods more than the stage delays could explain. The bench counted `ck` edges from the release of `rst_n` to find the edge that caused each output rise.

## Cause

The reset inverter was minimum size and drove the clear devices of all four stages, so `rst` fell in about 300 ps at slow_hot. The first clock edges after release arrived while `q1` was still being held low, and stage 1 took a partial or late first edge. The edge count in the bench was then off, and the delay figure was wrong even though the divider ran correctly afterwards.

## Fix

- In the cell the clock gate is opened by `hold`, two inverter delays after `rst` falls, so the clear devices are off before stage 1 sees an edge.
- In the bench the delay no longer depends on counting edges from release. It walks back from an output rise through the last rise of `q4`, `q3`, `q2`, `q1` and `c1` and the last fall of `ck`, each of which is the edge that caused the next one.

The delay is now 871 ps at slow_hot and 634 ps at tt, and the reset case of `benches/div16_tspc.sp` checks assert, hold and restart at every corner.
