# vco_core: drift of a fixed code too large for the span rule

`make drift` (`benches/drift.py`) runs `benches/vco_core.sp` with the core, its coil, the divider load and the bias cell at the tt process and 1.2 V, at −40, 27 and 105 °C, with the band code and vtune held. The run with the final cell (band 8, schematic) gave:

| vtune | −40 °C | 27 °C | 105 °C | Drift |
|---|---|---|---|---|
| 0.3 V | 6.3167 GHz | 6.3016 GHz | 6.2794 GHz | 37.3 MHz |
| 0.6 V | 6.3898 GHz | 6.3727 GHz | 6.3490 GHz | 40.8 MHz |
| 0.9 V | 6.4641 GHz | 6.4443 GHz | 6.4149 GHz | 49.2 MHz |

A run before the tail filter and top-tap changes gave 36.8, 40.5 and 49.1 MHz.

The frequency falls as the core heats. The drift is largest at vtune 0.9 V, where the top varactor slice is in its transition, which points at the pMOS threshold: its magnitude falls with temperature, so at a fixed vtune and tap the channel inverts further and adds capacitance. About 0.15 V of threshold shift over the range, at 250 MHz/V, accounts for most of the figure.

This breaks the span rule. A band's span over 0.3 to 0.9 V (137 to 146 MHz near 6.4 GHz) must hold the accept window and twice the drift, and the accept window must itself be wider than the largest step (73 MHz at slow_hot) with its margins. With 49 MHz of drift, 98 MHz of the span goes to drift, which leaves about 40 MHz for a window that needs about 85.

The taps are ratios of vdd, so nothing in the bias tracks the varactor's threshold. The top slice's tap sits at 0.98 vdd, so a pMOS source follower, which would make a tap fall with temperature and follow the process's pMOS threshold, has no headroom there. We have not found a fix within this core yet. Ways to try are a lower top tap with a follower and a larger top slice, a tap string that returns to a diode instead of vss for the lower slices, or a smaller Kvco with a smaller step, which shrinks the window and the drift in proportion but not the threshold drift in volts.

## The redesigned core

`make drift` now runs on the extracted core. With the redesigned core (ten units of 5.4/0.13 µm, no fixed
pair, 1.53 nH coil), band 6 at tt and 1.2 V gives 63.6, 68.2 and 75.8 MHz at vtune 0.3, 0.6 and 0.9 V
(`build/run/drift`). The tail current moves only from 4.35 to 4.49 mA over the range, so pushing is not the
cause, and the amplitude falls from 1.22 to 1.13 V. Kvco at lock is lower than before (about 215 MHz/V, from
the smaller coil), so the drift is about 0.33 V of vtune against 0.16 V before. The logic bench with this
drift loses lock in both drift cases in one divider start state. We have not traced which devices add the
drift beyond the varactor's threshold; the units' junctions facing the tank are the first suspect.
