# vco_core: Kvco at the top of the tuning window

With the charge pump current fixed, the loop bandwidth scales with Kvco. The core's Kvco is 220 to 285 MHz/V over most of the window but falls over its top end, to 189 to 194 MHz/V between 0.8 and 0.9 V at tt and to 132 to 136 MHz/V at slow_hot (the vco_core note, section Kvco). At slow_hot that puts the bandwidth near 2.6 MHz, under the 3 MHz minimum. We aimed for 200 to 300 MHz/V over the whole window (0.25 to 0.75 vdd) at every corner, with the band centres near 6.4 GHz moved by no more than about 20 MHz and no varactor peak above 1.45 V at fast_cold.

The top slice (tap 0.98 vdd, 80 fF coupling cap, 21/0.5 um pMOS) sets the top end. Its C-V step sits near its tap less 0.35 V, and the well swing pulls it lower still, so at slow_hot (tap 1.117 V) little of it is left above 0.8 V.

## Method

Every figure is a schematic figure from `benches/vco_core.sp` with `kvco=1`, `gain=0`, band 7 and 8 pairs, run in copies of the deck that include a copy of the cell with the varactor changed. At slow_hot the copies add a point at 0.855 V (0.75 vdd), so the last two steps are 0.8 to 0.855 V, the top of the window, and 0.855 to 0.9 V, which lies outside it. The band-7 frequency at 0.5 vdd is read directly at tt (0.6 V) and interpolated linearly between 0.5 and 0.6 V at slow_hot (0.57 V). Each change below applies to the top slice on both sides. Its junction areas and perimeters were scaled with the finger count.

## Attempts at slow_hot

Kvco in MHz/V over each vtune step (ss, 1.14 V, 105 C, band 7):

| Cell | Change to the top slice | 0.3-0.4 | 0.4-0.5 | 0.5-0.6 | 0.6-0.7 | 0.7-0.8 | 0.8-0.855 | 0.855-0.9 | f at 0.57 V |
|---|---|---|---|---|---|---|---|---|---|
| committed | none | 268 | 244 | 249 | 285 | 238 | 161 | 106 | 6.4036 GHz |
| 1 | W 30 um (ng 20) | 261 | 235 | 226 | 294 | 275 | 189 | 126 | 6.3705 GHz |
| 2 | 56 fF, W 15 um, plus a fourth slice of 48 fF and 24 um on the same tap | 257 | 236 | 235 | 315 | 321 | 234 | 166 | 6.2928 GHz |
| 3 | 64 fF, W 36 um | 257 | 222 | 191 | 230 | 248 | 167 | 102 | 6.3944 GHz |
| 4 | 32 fF and 12 um, plus a fourth slice of 40 fF and 30 um | 255 | 221 | 188 | 217 | 249 | 177 | 109 | 6.3610 GHz |
| 5 | W 25.5 um (ng 17), well fed from vdd through the 500 k filter | 261 | 233 | 215 | 270 | 263 | 189 | | 6.3825 GHz |
| 6 | W 30 um, well fed from vdd | 259 | 229 | 206 | 265 | 278 | 203 | | 6.3679 GHz |
| 7 | as 5 with 32/0.4 um | 261 | 233 | 214 | 262 | 249 | 175 | | 6.3820 GHz |
| 8 | as 5 with 21.25/0.6 um (same gate area) | 262 | 233 | 215 | 275 | 272 | 199 | 141 | 6.3829 GHz |
| 9 | as 5 with 25.5/0.7 um | 256 | 225 | 199 | 258 | 312 | 238 | | 6.3531 GHz |
| 10 | as 8 with the middle tap at 0.75 vdd | 257 | 236 | 223 | 286 | 288 | 214 | | 6.3786 GHz |

Only a larger swing of the top slice's capacitance lifted the top end. A smaller coupling ratio (cells 3 and 4) lowered it and also took Kvco out of the 0.5 to 0.6 V step. At the same gate area a shorter channel (cell 7) lowered it too, while a longer one (cell 8) raised it. Feeding the top well from vdd itself instead of the 0.98 vdd tap (cells 5 and 6) moves its bias up by 23 mV at slow_hot, and its noise stays behind the same 500 kohm and 5 pF filter.

The limit is the band centre. Every change that raised the top end also added capacitance at mid-window, and with about 690 fF a side in the tank, 1 fF a side moves the band by about 5 MHz. Cells 2, 6 and 9 reach 200 MHz/V at the top of the window but move the band by 36 to 111 MHz, and cells 2 and 9 exceed 300 MHz/V between 0.6 and 0.8 V.

## Cells 5, 8 and 10 at the other corners

Kvco in MHz/V, band 7. The committed rows at tt and fast_cold are read from the vco_core note (section Kvco and the band table), not rerun; its slow_hot row agrees with our own run of the committed cell within 1 MHz/V.

| Cell | Corner | 0.3-0.4 | 0.4-0.5 | 0.5-0.6 | 0.6-0.7 | 0.7-0.8 | 0.8-0.9 | f at 0.6 V |
|---|---|---|---|---|---|---|---|---|
| committed (vco_core note) | tt | 253 | 243 | 235 | 275 | 266 | 194 | 6.437 GHz |
| 5 | tt | 249 | 235 | 211 | 235 | 280 | 220 | 6.4177 GHz |
| committed (vco_core note) | fast_cold | 235 | 236 | 223 | 236 | 272 | 238 | 6.453 GHz |
| 5 | fast_cold | 233 | 233 | 215 | 197 | 246 | 257 | 6.4385 GHz |
| 8 | tt | 249 | 235 | 211 | 236 | 288 | 229 | 6.4178 GHz |
| 8 | fast_cold | 233 | 233 | 215 | 196 | 247 | 265 | 6.4386 GHz |
| 10 | tt | 245 | 234 | 215 | 243 | 298 | 243 | 6.4135 GHz |
| 10 | fast_cold | 224 | 231 | 217 | 199.6 | 253 | 275 | 6.4341 GHz |

Cell 5 keeps tt inside 200 to 300 MHz/V over the whole window and moves the band by 19 MHz at tt, 21 MHz at slow_hot and 15 MHz at fast_cold. At slow_hot it still reaches only 189 MHz/V between 0.8 and 0.855 V (161 in the committed cell). Cell 8 comes to 199 MHz/V there. At fast_cold both cells leave a dip of 196 to 197 MHz/V between 0.6 and 0.7 V, where the committed cell had 236, so the top slice's step has moved up past that step. Cell 8 keeps tt inside the range as well (211 to 288 MHz/V, band moved by 19 MHz). The varactor's largest terminal-pair peak in these band-7 runs was 0.99 V at slow_hot, 1.06 V at tt (cell 5) and 1.135 V at fast_cold (cells 5 and 8). The fast_cold table over every code was not run for any of these cells.

Cell 10 is cell 8 with the middle tap moved from 0.72 to 0.75 vdd (string segments 460 and 600 um instead of 520 and 540 um). It is inside 200 to 300 MHz/V over the whole window at tt (215 to 298) and slow_hot (214 to 288). At fast_cold it lifts the 0.6 to 0.7 V step to 199.6 MHz/V, still just under 200. It moves the band by 24 MHz at tt, 25 MHz at slow_hot and 19 MHz at fast_cold, and its varactor peaks in the band-7 runs were 1.06 V at tt, 0.99 V at slow_hot and 1.14 V at fast_cold.

## Outcome

No cell met 200 to 300 MHz/V at all three corners within the band-centre limit, and none had its fast_cold peaks run over every code, so the committed varactor stays unchanged. The top end is set by the top slice's swing of capacitance, and each gain there costs capacitance at mid-window. Cell 10 is the closest. It misses by 0.4 MHz/V at 0.6 to 0.7 V at fast_cold and moves the band by up to 25 MHz.

The next step from cell 10 is to take about 1 fF a side back out of the middle slice's coupling cap, to bring the band within 20 MHz, and to move the middle tap a little further up for margin at fast_cold near 0.65 V. Any such cell then needs the full set of runs (tt, slow_hot and fast_cold Kvco, the band table and the fast_cold peaks over every code).
