# vco_core: varactor peaks and the move to a pMOS varactor

## First core

The first varactor (170 fF coupling cap, nMOS gate biased at 0.79 vdd through 10 kohm) reached 1.56 V from gate to bulk at fast_cold with vtune at 0.9 V (band code 0). At that vtune the channel is depleted, so almost all of the tank swing reaches the gate through the coupling cap, on top of the gate bias. Lowering the gate bias to 0.65 vdd and the cap to 120 fF gave 1.33 V, but moved the C-V step down in vtune, so Kvco fell from about 280 to 90 MHz/V across the window at slow_hot.

## Staggered nMOS slices

The first attempt at a flat Kvco kept the nMOS varactor and split it into three slices a side (80 fF and 8/0.5 um each), with gate taps at 0.60, 0.72 and 0.84 vdd. At tt, band 7, Kvco over 0.1 V steps from 0.3 to 0.9 V ran 362, 405, 393, 336, 243 and 157 MHz/V, and the top slice's gate reached 1.47 V at tt and 1.53 V at fast_cold (`benches/vco_core.sp`, schematic). An nMOS slice needs its gate near vtune plus a threshold to act at the top of the window, and the grounded bulk then sees that bias plus the gate swing. The nMOS varactor cannot reach vtune 0.9 V inside 1.45 V.

## pMOS slices

The varactor is now a pMOS with its gate on vtune and its source, drain and well tied together and coupled to the tank. Its small-signal C-V step sits at vtune near the tap voltage less 0.35 V at every corner (AC C-V sweep of a single device, schematic). Every terminal pair sees only the tap less vtune plus the well swing, and the n-well's junction to the substrate is reverse biased. A higher vtune still depletes the channel and raises f.

We found that a large well swing spreads a slice's step over vtune but also pulls its centre down by up to 0.25 V. The taps come from an rppd string across vdd, so no tap can sit above vdd. The top of the window is therefore the hard part, and it was reached by giving the top slice a small coupling ratio.

Kvco at band 7 over 0.1 V steps from 0.3 to 0.9 V (`benches/vco_core.sp` with `kvco=1`, schematic):

| Slices a side (tap, coupling cap, pMOS W) | Corner | Kvco (MHz/V) | Varactor peak |
|---|---|---|---|
| 0.52, 0.73, 0.94 vdd, 64 fF and 6 um each | tt | 182 205 206 175 135 94 | 1.14 V |
| 0.56, 0.70, 0.84, 0.98 vdd, 64 fF and 6 um each | tt | 244 284 303 277 221 159 | 1.19 V |
| 0.48, 0.62 vdd at 64 fF and 6 um, 0.98 vdd at 128 fF and 12 um | tt | 194 224 260 242 199 150 | 1.19 V |
| same | fast_cold | 172 186 236 250 223 180 | 1.28 V |
| 0.41, 0.96 vdd, 192 fF and 18 um each | tt | 248 291 299 259 219 158 | 1.17 V |
| 0.45, 0.88 vdd, 400 fF and 14 um each | tt | 452 434 363 266 182 113 | 1.14 V |
| 0.45, 0.72, 0.98 vdd at 192, 128 and 96 fF, 12, 12 and 24 um | tt | 352 334 324 362 332 235 | 1.07 V |
| same | slow_hot | 367 337 337 364 290 154 | 0.98 V |

The last arrangement, scaled by 0.7 in its two lower slices and by 0.85 in the top one for a lower Kvco, is the one kept. Its figures are in the block's main note. The slow_hot column shows what is left: the taps are ratios of vdd, so at 1.14 V the top slice moves 60 mV down and Kvco falls near vtune 0.9 V.

## Noise of the bias network

Each slice's well is fed from its tap through 15 kohm, the taps come from a string of about 1 Mohm with 5 pF on each, and the top tap has a second RC of 500 kohm and 5 pF because it sits only 20 kohm below vdd. Without that second RC the top tap's string resistor alone cost −115.6 dBc/Hz at 1 MHz at slow_hot. With it, `benches/osc_noise.py` puts the whole varactor network at −113.0 dBc/Hz at slow_hot and −115.8 at tt (estimates, see the block's main note). The first core fed each gate through 10 kohm straight from an 80k/150k divider, which cost about −110.5 dBc/Hz.
