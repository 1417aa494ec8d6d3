# vco_core layout: current density

The tail's current and each pair's share run on wires and via fields that `layout/vco_core.tcl` sizes from
the current itself: 5.4 mA, above the tail's 5.1 mA at fast_cold, with a margin of 1.2 because parallel cuts and strips do
not share evenly. The limits are the kit's for 11 years at 105 °C (SG13G2 process specification, section
2.15; the layout rules document has no current rules). At 105 °C the tail carries only 3.8 mA, so the table
is conservative by a further 1.4. Each via count is computed from the width of its tap and the current, and
`make gds` prints every row in `build/gds/magic.log`.

A pair's side carries the pair's whole share, a tenth of the tail, at the peak of the swing and half of it on
average. The pair's rows take the peak.

The table as built is in the datasheet, made by `python3 doc/current_table.py build/gds/magic.log`.
