# Reference spur of the whole deck's locked cycles

The pump bench gives the reference spur from the pump's ripple alone, with the core off and the oscillator
behavioural, so the loads and kicks of the core, the dividers and the lane buffers are not in it, nor is the
second harmonic. The loop bench now also gives the spur from the ten locked cycles of the whole deck (run
lock), at 200 MHz and 400 MHz from the carrier. No row judges these figures; they are for the datasheet.

| Figure | How it is found |
|---|---|
| `loop_spur1_dbc`, `loop_spur2_dbc` | The oscillator's own phase at each rising tank crossing, fitted with tones at 200 and 400 MHz beside a quartic trend. The sideband is half the tone's peak phase. |
| `loop_spur1_vtune_dbc`, `loop_spur2_vtune_dbc` | vtune's ripple at the same tones through the whole deck's Kvco from its held-vtune runs, Kvco·A/(2·n·200 MHz), as the pump bench takes it. |

## Results

Design runs with the extracted core and the other blocks as schematics.

| Corner | Run | Phase, 200 MHz | Phase, 400 MHz | vtune, 200 MHz | vtune, 400 MHz |
|---|---|---|---|---|---|
| tt | loop_h/tt2 | −73.9 dBc | −81.4 dBc | −70.4 dBc | −82.9 dBc |
| slow_hot | loop_h/slow_hot2 | −74.9 dBc | −78.8 dBc | −72.7 dBc | −82.7 dBc |
| fast_cold | loop_h/fast_cold | −78.1 dBc | −81.2 dBc | −75.0 dBc | −83.7 dBc |

At 200 MHz the oscillator's phase shows 2 to 3.5 dB less than vtune's ripple predicts at every corner. We take
this to be the tap resistors in front of the varactor slices, which filter vtune's ripple before the tank sees
it, but have not checked it with a run. At 400 MHz the phase shows up to 4 dB more than vtune's ripple at
slow_hot, so part of the second harmonic reaches the tank by another path than vtune. The second harmonic
stands 3 to 7.5 dB below the first. Every figure lies at least 28 dB inside the pump bench's limit of −42 dBc.

## The trend under the tones

Over the ten locked cycles the loop is still taking out the last picoseconds of its start, 8.5 ps at tt,
which is 0.34 rad of the oscillator's phase against tones of 0.2 to 0.4 mrad. With a quadratic trend the
200 MHz tone at tt came out at −78.7 dBc, and from a cubic on it held at −73.5 to −73.9 dBc. The bench fits
a quartic, and `tests/test_loop.py` holds the tone under a settling trend of that size. The falling
crossings gave the same tones within 0.6 dB.
