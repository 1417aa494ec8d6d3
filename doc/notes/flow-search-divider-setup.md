# flow: setup missed at the slow corner on the band search's divider

The stock flow routes `pll_ctrl` without a violation and meets hold at both corners, but setup misses by
a tenth to a half of a nanosecond at the slow corner (1.08 V, 125 °C) with the 5% derate. Every failing
endpoint is `search.band[3:0]`, and the worst path starts at `search.fast_count` or `counter.count`.

The cause is in the RTL. `first_window_code` in `pll_search` feeds `crossing()` straight into `band`, and
`crossing()` is a four-step restoring division of a 15-bit remainder (with the product `30 * (fast - WIN)`)
in one cycle. The count it divides is loaded in the same edge that raises `count_done`, so the path is a true
single-cycle path and no exception may cover it. Yosys with the flow's ABC speed script maps it to about 45
gates. It misses by 0.1 ns at synthesis with ideal wires, and the wires of the placed block add 1.5 to 2 ns,
which `repair_timing` recovers only in part.

We tried the flow's own settings on it, each run in full from synthesis to the routed block. The trial folders
were removed by the clean run that followed, and `flow/config.mk` keeps the settings of runC.

| Run | Core utilization | Place density | Setup margin | Setup slack, slow |
|---|---|---|---|---|
| `build/flow` (first) | 35% | 0.60 | 0 | −0.488 ns |
| `build/flow/trial/runA` | 55% | 0.70 | 0.3 ns | −0.251 ns |
| `build/flow/trial/runB` | 45% | 0.65 | 0.5 ns | −0.227 ns |
| `build/flow/trial/runC` | 60% | 0.75 | 0.8 ns | −0.117 ns |
| `build/flow/trial/runD` | 45% | 0.65 | 1.0 ns | −0.280 ns |

A lower ABC target period changes nothing, since the speed script does not use it. `SWAP_ARITH_OPERATORS` with
`OPENROAD_HIERARCHICAL` made synthesis worse (−2.61 ns at the floorplan against −0.08 ns).

Fixed in the RTL. `pll_search` now registers `crossing()` in a four-bit register, `placement`, in the edge that
sees `count_done`, and a new state PLACE loads `band` from it one cycle later. PLACE takes the first cycle of
the `T_STEP` wait, so every count, timeout and fall of `hold` keeps its cycle and `rtl/pll_timing.svh` and the
cold-start count stand. The placed band now settles `T_STEP` cycles before `count_start` rather than
`T_STEP + 1`. The worst path now ends at `search.placement[0]`, and its slack at synthesis went from −0.10 ns
to +1.06 ns.

The clean run in `build/flow`, with the settings of runC, gave no router violation, setup slack +0.590 ns at
the slow corner and +4.184 ns at the fast one, hold slack +0.271 ns slow and +0.091 ns fast, and a derate of
5.000% early and late. The logic bench fails the same two drift cases as before. Because the band now moves
10 ns later, fb2's phase at each window shifts, and a count near 128 can come out one lower or higher, with
the later steps following it.
