# Swapping blocks into the loop

After the loop closed on behavioural blocks, each block was swapped for its transistors alone, with every other
block still behavioural, at tt. Each run started from vtune preset by the bench's own tuning runs and a 38 ps
starting error, and ran 30 reference cycles (`benches/loop.py --corner tt --behave ... --cycles 30`, run
folders `build/run/swap_BLOCK`). Figures are schematic, with the named behavioural blocks.

| Block on transistors | Last ten cycles, worst error | Cycles per reference cycle | Correction in ten cycles | Note |
|---|---|---|---|---|
| bias | 6.6 ps | 31.9980 | 35.9 ps | feeds only behavioural blocks here |
| vtune_mon | 7.0 ps | 31.9988 | 34.6 ps | |
| pfd | 2.9 ps | 31.9989 | 30.9 ps | |
| cp | 1.9 ps | 31.9994 | 21.9 ps | broke first, see below |
| div16_tspc | 5.3 ps | 31.9994 | 30.8 ps | |
| cml2cmos | 5.5 ps | 31.9988 | 36.7 ps | |
| div2_cml | 6.1 ps | 31.9984 | 36.2 ps | |
| vco_core with coil | see `loop-first-transistor-lock.md` | | | broke first, see below |

## The pump broke the loop at 19 ns

The run stopped with a time step too small on the branch of the behavioural bias's ideal vmid source. The pump's
hold transmission gate ties `out` to vmid, and its off-state charge kicked a node held by an ideal source with
no resistance. The behavioural bias now drives vmid, vref_lo and vref_hi through 5 kohm, which is near the
real block's output resistance, and the swap then locked.

## The oscillator never started

With the transistor oscillator in, no feedback edge came in the 14 ns pre-run. The tank's kick and the vtune
preset were written as `.ic` on `xtop.tank_p` and `xtop.vtune`, but these are ports of the top-level wiring,
so their nets carry the bench's names, and ngspice ignored the lines with only a warning. The tank sat at its
balanced operating point. The presets now name the bench's nets, and the bench fails on any `.ic` that names a
missing node.
