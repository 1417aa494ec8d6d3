# vco_core: tank peaks above 1.45 V at fast_cold

## First core

With a 3 mA tail, a scan at fast_cold (band code 0, vtune 0.9 V) put the tank peak at 1.56 V with 13 pairs and at 1.59 V with 12 pairs. The drain switch of a disabled pair (gate at 0 V) sees the tank peak, and its floating inner drain dips about 0.14 V below ground on top of it. The amplitude is current limited, about I Rp / pi per side, and the common mode sits at one Vgs of the unit device at its share of the tail current, so fewer pairs gave a higher common mode and higher peaks. The first core cut its tail to 2.5 mA and kept 14 to 16 pairs, which gave 1.39 V with an ideal 20 uA into `ib_vco`. With the bias cell's own 22.2 uA at fast_cold that margin was gone.

## Second core

With 8 pairs, the fixed pair and the bias cell's current, the first fast_cold run of the new deck (band 7, vtune 0.6 V, schematic) gave:

| Step | Disabled pair | Varactor | Differential amplitude |
|---|---|---|---|
| 16/0.2 um fixed pair, 3.0 mA nominal tail | 1.58 V | 1.58 V | 1.39 V |
| 40/0.15 um fixed pair, 2.8 mA nominal tail | 1.43 V | 1.53 V | 1.25 V |

The wider fixed pair lowers the common mode by about 50 mV, and the lower tail trims the amplitude. What remained was fixed as follows.

- A disabled pair's inner drains are now held at vss by two small nMOS, driven from the pair's own enable through an inverter. The off switch then sees the tank's peak and no more.
- The nMOS varactor with its gate on the tank saw its gate bias plus the gate swing against the grounded bulk. The varactor is now a pMOS with its gate on vtune and its source, drain and well on the tank (see the varactor note).

The cross pair's drain-gate voltage is the differential amplitude itself, so the amplitude at fast_cold must stay near 1.3 V whatever the topology. This is what sets the tail current. The final figures are in the block's main note.
