# vco_core: uneven band steps and an off-centre bank

The first full band table of the new core (`benches/vco_core.sp`, `table=1`, tt, schematic) had steps of 60 to 81 MHz between codes 0 and 8. The step from code 3 to 4 was 81.1 MHz and from 1 to 2 was 76.4 MHz, against 60 to 69 MHz elsewhere, and 6.4 GHz fell in codes 5 and 6, so the bank sat about one and a half steps low. Scaled to 6.4 GHz by f cubed, bit 1 was 2.15 and bit 2 was 4.45 times bit 0, and bit 3 was 8.6 times. The switches' off-state remainder does not scale with the bits, so binary MIM sizes do not give binary steps.

We enlarged the unit cap by 7.5% (19.4 fF a side), trimmed bit 2 to 10% under four units, and left bits 1 and 3 at 7% and 11% under their binary sizes, which they already were relative to the new unit. The fixed cap went from 60 to 49 fF to put 6.4 GHz near the middle codes. The next table gave steps of 62 to 66 MHz near 6.4 GHz at tt, and 6.4 GHz in codes 7 and 8.
