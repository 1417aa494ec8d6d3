# Oscillator noise: the two lock points of the blocks bench

The blocks bench ran the estimate at one lock point per corner, in the band whose lock voltage lay nearest
vdd/2. At slow_hot that was band 7 at 0.539 V (−108.4 dBc/Hz), while band 8 at 0.702 V gave −107.65, so the
worse point was never signed off. The noise depends on the lock point through Kvco, which scales the
varactor path, and through the swing and the bias of the varactor slices.

## What the bench does now

Of the bands that hold 6.4 GHz, the bench takes the one with the largest Kvco at its lock point and the one
with the smallest, and runs the estimate at both lock points side by side in the pool. Each run writes its
files under its own prefix (`noise_bB_`) in the bench's folder. The worse run gives `pn1m_dbc`, and its
sources and `array_share_pct` are printed. Both runs are logged with band, vtune and Kvco, the other's
sources and share as well. When one band alone holds 6.4 GHz, one run serves and the log says so. A run
whose varactor gains miss vtune's by more than 10% fails the bench (note "Oscillator noise: the varactor
gains against vtune's").

## Results on the old core

Design runs of `benches/blocks.py` on the extracted core as it stood before the redesign (fixed cross pair,
16 units of 1.5/0.13 µm), mask `0x00ff`, every figure an estimate:

| Corner | Largest Kvco | Smallest Kvco | pn1m_dbc | Array share | Before the change |
|---|---|---|---|---|---|
| tt | band 7, 0.730 V, 276 MHz/V: −109.35 dBc/Hz | band 8, 0.890 V, 196 MHz/V: −109.46 | −109.35 | 16.8% | −109.5 (band 6) |
| slow_hot | band 8, 0.702 V, 288 MHz/V: −108.03 | band 7, 0.539 V, 246 MHz/V: −108.68 | −108.03 | 15.5% | −108.46 (band 7) |
| fast_cold | band 5, 0.754 V, 255 MHz/V: −110.65 | band 4, 0.627 V, 228 MHz/V: −110.46 | −110.46 | 18.8% | −110.2 (band 4) |

The tt and slow_hot runs are `build/run/noise15/blocks2-CORNER`. The lead raised `K_SEL` to 10 in the tree
while these ran, and the core was extracted anew, so the fast_cold run is `build/run/noise15/blocks3-fast_cold`,
made from a copy of the committed tree with this change and the old extraction. The "before" column is the
bench before this change, at the band whose lock voltage lies nearest vdd/2: slow_hot from
`build/run/noise15/blocks-slow_hot-before`, tt and fast_cold from the clean-clone CI of fe33922, whose
estimate and blocks bench are those of the commit this change starts from. The new figures also carry the static varactor and
centre-tap gains and the order-4 drift fit. At band 7 of slow_hot those two changes alone moved the estimate
from −108.46 to −108.68 dBc/Hz. The slow_hot figure stays 2 dB short of the −110 dBc/Hz design target.

## Cost

Each estimate now takes 156 to 181 s of CPU, against 141 s before (slow_hot, band 7, on its own in
`osc-before-slow_hot-b7`), because the static gain runs (about 15,600 time points) cost more than the
45 cycles of steps that left the main transient (37,400 to 27,600 points). The bench runs two estimates side
by side. Its wall time is set by them, since they start when the tuning curves are done. At slow_hot, the
time from the end of the tuning curves to the end of the noise runs went from 155 s to 165 s, and the whole
bench took 5 min 12 s and 782 s of CPU before (`blocks-slow_hot-before`) and 4 min 59 s and 867 s after
(`blocks2-slow_hot`). The other helpers' runs shared the machine throughout, and a first version with the
same runs took 6 min 27 s under a heavier load (`blocks-slow_hot`), so wall times here are good to about a
minute.
