# vco_core: tank peaks above 1.45 V at fast_cold

With a 3 mA tail, a scan at fast_cold (scratch deck, band code 0, vtune 0.9) put the tank peak at 1.56 V with 13 pairs and at 1.59 V with 12 pairs. The drain switch of a disabled pair (gate at 0 V) sees the tank peak, and its floating source dips about 0.14 V below ground on top of it, so that device was the worst.

Two effects add up here. The amplitude is current limited, about I Rp / pi per side, and Rp is highest at code 0 at fast_cold (coil Q of 12 at the highest frequency), near 1 kohm differential. The common mode sits at one Vgs of the unit device at the tail current per device, so fewer pairs give a higher common mode and higher peaks. The plan expected the peaks to limit the largest pair count, but in this topology they limit the smallest one.

We cut the tail to 2.5 mA (pMOS mirror 25:1 from 100 uA) and set the mask range to 14 to 16 pairs. `benches/vco_core_peaks.sp` at fast_cold then gives 1.39 V on the disabled switch and 1.26 V on the pair, over codes 0 and 15, vtune 0.3 and 0.9, at both mask ends.

Note that the margin relies on the 20 uA into `ib_vco`. The peak grows by about 0.27 V per mA of tail current, so a bias current 20% high at fast_cold would take the disabled switch to about 1.5 V.
