# vco_core: tail and bias noise through pushing

The first estimate of the new core (`benches/osc_noise.py`, slow_hot, code 7, vtune 0.6 V, mask `0x00ff`, schematic) gave −102.9 dBc/Hz at 1 MHz, against the design target of −108 and the specification's −106. The largest sources all entered through the tail current:

| Source | Estimate at 1 MHz |
|---|---|
| Bias cell (through `ib_vco`) | −107.0 dBc/Hz |
| Tail, mirror and enable | −108.6 dBc/Hz |
| Tail filter resistor (50 kohm) | −110.2 dBc/Hz |
| Varactor network (top string resistor −115.6) | −111.3 dBc/Hz |
| Fixed pair | −113.7 dBc/Hz |
| Coil | −115.8 dBc/Hz |

The core pushes by −29.5 MHz/mA at tt, because a larger tail lowers the tank's common mode and adds gate and junction capacitance. The 50 kohm and 10 pF filter had its corner near 300 kHz, so at 1 MHz it passed a third of the mirror's noise and the resistor's own noise. The top varactor tap sat only 20 kohm below vdd, so its 5 pF did not filter it at 1 MHz.

We raised the filter resistor to 1 Mohm (corner near 16 kHz) and added an nMOS switch across it that is on while `vco_en` is low, so the filter still settles with the bias cell. The top tap got a second RC of 500 kohm and 5 pF. Neither change carries DC current. The same estimate then gave −107.8 dBc/Hz, with the bias cell at −132.7 and the tail at −117.8. The varactor network (−113.0) and the fixed pair (−113.7) now lead.
