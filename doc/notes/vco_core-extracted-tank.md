# vco_core: the extracted tank sat 1.1 GHz low

The schematic carried 20 fF of estimated wire load on each tank node. The first extraction of the drawn core
(Magic, capacitance only) put 144 fF on tank_p and 151 fF on tank_n: 78 and 67 fF to vss, 15 fF between the
two, 14 fF each to the fixed pair's common source and about 1.3 fF to each pair's inner drain. Extracting
the cells one by one gave 3.6 fF to vss per unit pair (sixteen of them) and 11 to 13 fF in the fixed pair,
and 21 fF between the two plates' nodes of the bank's MSB switch.

With it no band reached 6.4 GHz. The core bench (`benches/cover.py`, band 0 at 0.9 V and band 15 at
0.3 V, tt) gave 6.081 and 5.424 GHz, a cover of −469 MHz, against 7.205 and 6.015 GHz for the schematic
without wire loads. The extracted devices alone, with every capacitor left out, gave 7.246 GHz, so the
wiring was the whole shift. Moving the cross-coupled gates' tracks in each pair from metal4 to narrow
metal5 changed the pair's 3.6 fF by nothing, so they are left on metal4.

Attempts, each measured with the core bench on the extracted core (band 0 at 0.9 V / band 15 at 0.3 V):

| Step | tt | slow_hot | fast_cold |
|---|---|---|---|
| As first drawn | 6.081 / 5.424 GHz | | |
| 49 fF centring cap left out of the netlist | 6.525 / 5.735 | 6.607 / 5.717 | 6.427 / 5.741 |
| The same, drawn without it | 6.543 / 5.747 | 6.626 / 5.729 | 6.444 / 5.753 |
| Vias on the half of each strip its bar leaves from | 6.675 / 5.790 | 6.767 / 5.771 | 6.566 / 5.796 |
| Bank caps' sides scaled by 0.86 | 6.731 / 6.043 | 6.825 / 6.049 | 6.620 / 6.026 |
| Every folded resistor joined for simulation (note on its speed) | 6.703 / 6.041 | 6.793 / 6.047 | 6.596 / 6.024 |

The strips' vias were the layout's own fault: the generator put metal2 over the full length of every
strip, so neighbouring drain and source strips faced each other on two metals. With the vias on half a
strip, the fixed pair's tank-to-source coupling fell from 13.7 to 8.7 fF a side. The bank then held 6.4 GHz
only in its top codes (bands 0 to 4 at tt, 0 to 3 at fast_cold), so its caps were scaled down until the
low end sat about 200 MHz under 6.25 GHz. The cover is now 153, 203 and 45 MHz, limited at fast_cold by
the top of band 0; the last row is the netlist every bench simulates.
