# lpf: the filter fit at slow and cold

## What was seen

At slow_hot's process and supply (ss, 1.14 V, res and cap wcs) at −40 °C, the blocks bench stopped at its
own check of the filter fit: 2.07% rms against the 2% that `model/filter.py` accepts. The filter run was
at vtune 0.552 V (band 8), and the fit gave R3 11.5 kΩ and C3 0.46 pF, an R3-C3 pole at 30 MHz, about six
times the 4.8 MHz bandwidth and inside the table's 50 MHz top. At the base corners the same fit gives R3
1.6 to 2.3 kΩ.

## Cause

R3's transmission gate (4 µm nMOS, 8 µm pMOS) has both devices close to threshold near mid-window. Its
resistance alone (`.ac` at 100 kHz, source and drain at the same level):

| Corner | 0.25·vdd | 0.45·vdd | 0.5·vdd | 0.55·vdd | 0.75·vdd |
|---|---|---|---|---|---|
| tt, 27 °C | 0.32 kΩ | 1.00 kΩ | 1.17 kΩ | 1.09 kΩ | 0.43 kΩ |
| ss, 1.14 V, 105 °C | 0.46 kΩ | 1.69 kΩ | 2.10 kΩ | 1.86 kΩ | 0.61 kΩ |
| ss, 1.14 V, −40 °C | 0.46 kΩ | 4.14 kΩ | 10.5 kΩ | 5.37 kΩ | 0.61 kΩ |
| ff, 1.26 V, −40 °C | 0.25 kΩ | 0.60 kΩ | 0.66 kΩ | 0.63 kΩ | 0.29 kΩ |

The five-element model does not hold the loss of the vtune loads. The core and the monitor, driven alone
at 0.552 V, look like 391 fF at 100 kHz and 351 fF at 32 MHz, with a conductance of 0.07 times their
susceptance at 10 MHz and 0.19 at 32 MHz, the same at −40 and 105 °C. That is the varactors' channels and
their 15 kΩ tap resistors. With R3 near 2 kΩ the pole sits far above the fit's top and the loss shows
little. With R3 at 11 kΩ the pole falls inside the fit's band, where the loss shapes the roll-off.

We ran the bench's filter deck at −40 °C with the switch changed and nothing else (scratch decks, not
kept):

| R3's switch | Fit, rms | R3 fitted |
|---|---|---|
| as drawn, 4 and 8 µm | 2.07% | 11.5 kΩ |
| a short | 0.68% | 1.5 kΩ |
| a linear 9.4 kΩ resistor | 2.03% | 10.3 kΩ |
| 8 and 16 µm | 1.53% | 6.5 kΩ |
| 16 and 32 µm | 1.12% | 4.0 kΩ |
| 24 and 48 µm | 0.96% | 3.1 kΩ |
| 32 and 64 µm | 0.87% | 2.7 kΩ |

The linear resistor misses as the switch does, so the switch's own capacitance does not cause the miss;
its resistance does.

## Trial

We widened R3's switch to 24 µm nMOS and 48 µm pMOS, the size of the hold switch: 1.75 kΩ at 0.5·vdd at
ss and −40 °C, 0.35 kΩ at slow_hot and 0.20 kΩ at tt. At 16 and 32 µm the pole at slow and cold would sit
at about 16 times the bandwidth, with little room for its spread. The fit's limit and its check were
unchanged.

## Result

Blocks bench, `signoff sim` on a copy of the tree before and after the change, one temperature a run
(the filter fit from the bench's own `.ac` table; bandwidth and margin model, on the extracted core):

| Corner | Fit, rms | R3-C3 pole | Bandwidth | Margin |
|---|---|---|---|---|
| tt, before | 0.92% | 120 MHz | 3.30 to 4.26 MHz | 55.7° to 59.7° |
| tt, after | 0.75% | 168 MHz | 3.31 to 4.25 MHz | 54.5° to 58.6° |
| slow_hot, before | 0.35% | 193 MHz | 3.06 to 4.28 MHz | 56.0° to 61.6° |
| slow_hot, after | 0.35% | 222 MHz | 3.04 to 4.24 MHz | 54.5° to 60.3° |
| fast_cold, before | 0.77% | 156 MHz | 3.07 to 4.06 MHz | 58.2° to 61.1° |
| fast_cold, after | 0.70% | 189 MHz | 3.11 to 4.10 MHz | 56.6° to 59.8° |
| slow_hot at −40 °C, before | 2.07%, refused | 30 MHz | no figure | no figure |
| slow_hot at −40 °C, after | 0.96% | 96 MHz | 2.48 to 4.71 MHz | 49.7° to 61.1° |

The wider switch adds about 0.1 pF at the pump node, which costs 1.1 to 1.6° of margin at the base
corners; it also lets the pump deliver a little more charge per pulse (250.5 and 266.6 µA against 244.6
and 265.5 µA at tt), so the bandwidth barely moves. The hold noise at vtune is unchanged at the base
corners (2.48, 3.45 and 1.97 nV/√Hz at 1 MHz).

At slow and cold the bench now prints its figures, and both crossing rows miss on their own. The
bandwidth is 2.48 to 2.62 MHz at the smallest Kvco of each band (143 to 151 MHz/V), and the margin is
49.7° at the largest (301 MHz/V, band 7). Kvco spans a factor of two over the window there, and in the
model a longer R1 that lifts the smallest bandwidth to 2.95 MHz takes the margin at the top to 41.6°, so
R1 alone cannot meet both. The hold noise there is 5.34 nV/√Hz, where the hold switch also sits near
threshold.

## Taken back

In the clean-clone CI of ca494ad the loop bench at slow_hot lost its model agreement with the wider switch
(`model_err_pct` infinite, the row failed). The transistor step crossed its final offset at 22.9 reference
cycles, but the model, which ends 44.3 ps from zero because it takes unequal up and down charge per pulse
(211.8 and 242.9 µA there), approached its offset without crossing it, so the zero-crossing gap has no
value. The previous filter gave 8.8% at slow_hot. The model's pulse gain near lock is the fault (design
review DR-55), not the switch, but until the model takes that gain the switch stays at 4 and 8 µm, the fit
still misses at slow and cold, and both crossing rows stay without a figure there. The worst mismatch
sample of the pump bench at slow_hot (seed 9) moved from +28.16 to +28.35 ps at its first lock point with
the wider switch, a run beside that CI.
