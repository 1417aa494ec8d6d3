# logic: a part calibrated at the accept window's top at −40 °C lost lock on the way to 105 °C

We ran the logic bench on the band maps of the extracted core's slow_hot and fast_cold blocks runs as design
runs (`python3 benches/logic.py --map ... --run build/run/logic_h/CORNER`, maps written by `model/band_map.py`
with the corner's supply). On the fast_cold map `drift_cold_to_hot` failed in one divider start state. The
search kept band 6, which locked at 0.781 V at −40 °C, inside the accept window (0.441 to 0.819 V at 1.26 V).
Over the ramp to 105 °C vtune rose past the wide window's top at 0.945 V, the logic reported a loss and
relocked in band 4. The other start state locked at 0.662 V and ended at 0.856 V, still inside.

The logic did what the architecture asks. The margin is what falls short. The accept window's edge lies
0.1·vdd (0.11 to 0.13 V) inside the wide window's edge, which is 26 to 34 MHz at the drawn core's Kvco
(216 to 281 MHz/V over the three maps). The drift of a fixed code from −40 to 105 °C is 37 to 49 MHz over the
window (`make drift`, band 8, tt, schematic core), about 0.18 V here. So any part calibrated within about
0.05 V of the accept window's top at −40 °C, or of its bottom at 105 °C, leaves the wide window before the
other end of the range. The span rule (each band's span over the window at least the accept window plus twice
the drift) does not hold on the drawn core. Its bands span 130 to 169 MHz, against an accept window of 78 to
101 MHz and twice the drift of about 82 MHz.

On the committed tt map every calibration point of the bench lies from 0.52 to 0.69 V, so the drift cases
pass there. Not fixed. A narrower accept window, which the drawn core's 26 to 45 MHz step allows, or a
smaller drift would restore the margin. Both lie outside the logic.
