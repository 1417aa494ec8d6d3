# vco_core: what holds a fixed code over temperature and supply

The core bench prints the drift and the pushing of the drawn core. On the drain-switched core at tt (`make
core CORNER=tt`, extracted) band 6, the band nearest 6.4 GHz at vmid, moved −72.1, −76.3 and −87.2 MHz from
−40 to 105 °C at vtune 0.3, 0.6 and 0.9 V with the coil's Q 12 cold and 10 hot, and the supply pushed it
807 MHz/V (81 to 87 MHz and 749 to 810 MHz/V over the five corners). Both rows ask for at most 20 MHz and
100 MHz/V. We studied the two fixes that the review allows, then drew the one that held the drift.

The study's runs are design runs of the extracted drain-switched core at band 8 with ten pairs, 7 ns
transients counted after 3.6 ns (`benches/vco_core.sp` with its conditions changed by a short script that
was not kept), unless a table says otherwise.

All runs are design runs of the extracted core at band 8 with ten pairs, 7 ns transients counted after
3.6 ns (`benches/vco_core.sp` with its conditions changed by a short script that was not kept).

## A quiet enable level, drain switches kept

The mask pins were driven from an ideal level instead of vdd, at −40 °C with Q 12 and at 105 °C with Q 10.
At any fixed level the code still drifts (vtune 0.6 V, level 1.0 V): −72.9 MHz at tt, −83.9 MHz at slow_hot's
process and supply, −63.4 MHz at fast_cold's. The level moves the frequency by −0.5 to −0.8 GHz/V. To null
the drift at vtune 0.6 V the level must fall from −40 to 105 °C by 100 mV at tt, 147 mV at the slow corner and
80 mV at the fast corner. A rail with one temperature coefficient (a replica of the switch's threshold gives
about −52 mV) therefore leaves 20 to 25 MHz at one process end or the other. We did not pursue it.

## Source switching

We rewired a copy of the extracted drain-switched netlist so that each pair's drains sit on the tank and its switches run
from the joined sources to vss, with the inner-drain clamps removed and every extracted capacitance kept on
the renamed nodes. The mask pins then no longer set a clip level.

| Tail | tt, 0.3 / 0.6 / 0.9 V | slow, same | fast, same | Amplitude at fast, −40 °C |
|---|---|---|---|---|
| present, 4.3 mA at tt | +19.5 / +14.0 / +11.9 MHz | +14.7 / +4.5 / +8.0 | +21.2 / +21.5 / +13.7 | 1.67 V |
| 3.1 mA at tt | +21.3 / +19.4 / +14.1 | +9.9 / +1.2 / +6.2 | +30.4 / +29.4 / +19.6 | 1.32 V |

The drift turns positive and its cause moves to the amplitude. In a 105 °C run at tt with one device group
held at −40 °C by `trise`, the varactors account for −16.8 MHz, the pairs +10.6 MHz, the switches +1.0 MHz
and the resistors nothing. The coil's Q alone (10 against 12 at 105 °C) moves the code by +21.8 MHz, and 10%
more tail current by −24 MHz, both through the amplitude. Without the cascode's clip the amplitude is set
by the tail current, and it falls 11% from −40 to 105 °C.

A tail whose current rises with temperature holds most of it. We cut the tail mirror's input device from
five fingers to three and added four fingers of the same 1 µm length with a 2.1 kΩ rppd source resistor on
the same gate, so that part of the mirror's current follows the difference of two gate voltages at
different current densities. With the tail scaled to 248 of its 300 fingers, the current rises 11% (tt),
15% (slow) and 8% (fast) from −40 to 105 °C:

| Corner | 0.3 / 0.6 / 0.9 V | Amplitude, −40 / 105 °C |
|---|---|---|
| tt | +7.4 / +2.9 / −2.1 MHz | 1.28 / 1.19 V |
| slow_hot's process and supply | −2.4 / −11.8 / −8.4 MHz | 1.17 / 1.10 V |
| fast_cold's process and supply | +15.5 / +13.2 / +3.5 MHz | 1.39 / 1.28 V |

That meets 20 MHz at the three process corners with 4.5 MHz to spare. The start-up loop gain at slow_hot is
3.39 (2.5 needed), the amplitude at fast_cold 1.39 V, and the core draws 3.37 to 3.70 mA at tt, about
4.2 mW against the 3.6 mW budget (5.3 mW for the drain-switched core).

## Pushing of the source-switched core

The same design pushes a code by −451 MHz/V at tt (vdd 1.18 to 1.22 V, codes and mask with it, vtune held
at 0.6 V). The mask pins' level adds nothing (1.22 V on the pins at 1.2 V supply moves the code 0.1 MHz), so
the pins are no longer a tuning port. The amplitude follows the tail current, which rises 2% per 20 mV, and
the varactors' taps are ratios of vdd; the last section splits the two.

## The drawn trial

We drew the source-switched core with the rising tail: the mirror's input takes three fingers and eight wider
fingers with a 2.6 kΩ source resistor (tail current 14% up from −40 to 105 °C at tt, 18% at the slow corner,
11% at the fast one, schematic operating points), and the tail has 236 fingers. The drawn pairs put more
capacitance on the tank than the rewired copy had, so two 6 fF plates across the tank re-centred the bands
instead of the 30 fF that the copy asked for. DRC and LVS passed. Design runs of the core bench on that
extraction (`make core CORNER=C`):

| Corner | Band | 0.3 / 0.6 / 0.9 V | Pushing | Cover |
|---|---|---|---|---|
| tt | 6 | +2.8 / −1.9 / −9.8 MHz | 361 MHz/V | 226.2 MHz |
| slow_hot | 7 | −9.4 / −17.5 / −17.5 MHz | 397 MHz/V | 295.3 MHz |
| fast_cold | 5 | +14.7 / +8.4 / −1.1 MHz | 292 MHz/V | 141.3 MHz |
| fast_cold with cap wcs | 2 | +13.9 / +7.4 / −3.8 MHz | 301 MHz/V | 53.3 MHz |
| slow_hot with cap bcs | 11 | −8.7 / −14.5 / −15.0 MHz | 386 MHz/V | 72.4 MHz |

The drift held 20 MHz at every corner, with 2.5 MHz to spare at slow_hot, and the core drew 3.60 mA at tt
(4.32 mW). The blocks bench at tt then gave −103.7 dBc/Hz at 1 MHz against the −106 dBc/Hz limit (band 6 at
0.612 V, estimate). The frequency now follows the tail current at −82 MHz/mA at the centre tap, against
−15.5 MHz/mA on the drain-switched core, so the tail gives −106.6 dBc/Hz (its pMOS −109.0 and the 1 MΩ gate
filter resistor −110.4, `python3 benches/osc_noise.py --corner tt --band 6 --vtune 0.612`), and each pair's
common-mode and baseband noise reach the frequency the same way (−117.8 dBc/Hz a pair, −124.1 before). The
selected pairs' share fell to 38.6% and the tail became the largest source. The same amplitude sensitivity
that let the tail's temperature coefficient hold the drift lets the tail's noise through. The trial is not on
main; its cell, layout and bench changes are kept on the branch `trial/source-switch`.

## What the pushing needs

On the rewired copy with the rising tail (tt, band 11, vtune at vmid, `benches/vco_core.sp`) the code moved
−316 MHz/V. Feeding the varactors' string from an ideal 1.2 V left −147 MHz/V, feeding the mirror an ideal
20 µA in place of the bias cell's left −194 MHz/V, and both together −25 MHz/V. The varactors' taps, as ratios
of vdd, and the bias cell's `ib_vco`, which rises 1.4% per 20 mV (19.72 to 20.29 µA from 1.18 to 1.22 V at
tt), carry nearly all of it. A current reference from the bias cell alone cannot hold the taps, because I·R
follows the current's supply dependence; the taps need a voltage reference or a regulated supply.

## Where this leaves the core

The drain-switched core stays. Its cascode clip keeps the frequency insensitive to the tail current, which
is what holds its phase noise, so the drift must be held by the clip level itself: a quiet enable rail whose
level falls with temperature by about 100 mV at tt, more at the slow corner and less at the fast one, from
a supply-independent reference, with the varactors' taps from the same reference. A rail whose temperature
coefficient follows the bias current's would give the slow corner the larger fall that it needs (the tail
current that mirrors it rises 8.7% from −40 to 105 °C at the slow corner and 1.0% at the fast one, schematic
operating points; estimate). That reference, the rail and its
per-pair drivers are the next design step.
