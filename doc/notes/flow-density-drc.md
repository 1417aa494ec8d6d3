# flow: the platform's DRC counts 14 density rules on the bare block

The platform's KLayout deck (`sg13g2_minimal.lydrc`, run by `make drc` after the flow) finds 14 items on
`pll_ctrl`'s final GDS in `build/flow`, one for each rule category: the minimum and maximum density rules of
Metal1 to Metal5 (`M1.j/k` to `M5.j/k`), of both top metals (`TM1.c/d`, `TM2.c/d`), of the fill layers
(`M1Fil.h/k` to `M5Fil.h/k`) and of active and poly fill (`AFil.g/g1`, `GFil.g`). No spacing, width or
enclosure rule fails, and the detailed router ends with no violation.

The density rules judge a whole die, and the block has no metal fill, since the flow's `USE_FILL` is off.
Not fixed in the block. The density belongs to the chip's fill, and `flow/report.py` prints the count as a
comment line, `drc_violations`.
