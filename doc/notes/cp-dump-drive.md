# cp: dump node under a long one-sided current

## What was seen

With `up` held on and `dn` off, the first buffer could not hold `dump` at `out`: it fell to within 0.04 V of vss, and with `dn` alone it rose to the supply (`dump_up_v` and `dump_dn_v` in the pump's testbench, every corner). The buffer sourced or sank only 40 to 80 µA, while a one-sided state needs the whole Icp.

## First attempt

We degenerated the diodes of the two output mirrors (6 and 8 kΩ), so that the output current grows faster than the diode current. A DC sweep of the mirror alone gave 355 µA at slow_hot from a 20 µA diode current, with 114 µA at rest. In the buffer this was not enough: the complementary input pairs hand over across the window, so near 0.25·vdd and 0.75·vdd only one pair works and the diode current swings only half as far. `dump` still moved by -124 to +219 mV at tt, and the rest current of 2 × 114 µA cost 0.12 mW.

## Fix

The output devices are now driven class AB. The summing nodes `b_x1` and `b_y1` are the output gates, fed by fixed currents (17.5 and 15 µA) and joined by a floating pair (`XMb_ap`, `XMb_an`) whose gates sit two diodes from the rails (`XMb_rp1`/`XMb_rp2`, `XMb_rn1`/`XMb_rn2`). The output devices idle near an eighth of what their replicas set, and either one can take several times the Icp. Two 0.25 pF Miller capacitors with 2 kΩ compensate the two-stage loop, and `dump` carries 1 pF.

One-sided DC states (`dump_up_mv`, `dump_dn_mv` in the pump's testbench, schematic):

| Corner | worst `dump` - `out` over 0.25·vdd to 0.75·vdd |
|---|---|
| tt | 21 mV |
| slow_hot | 42 mV (up alone at 0.75·vdd, with 0.28 V across the output pMOS) |
| fast_cold | 19 mV |

The first class-AB cut had a 64 µm output pMOS, which left 68 mV at slow_hot; it is now 96 µm.
