# Bias: voltages off at tt over temperature and at the crossings

`benches/bias.sp` meets every figure at tt, slow_hot and fast_cold with their own supply and temperature. Run at other points of the range, it does not:

| Models, temperature, supply | `i_cp_ua` | `vref_hi_v` |
|---|---|---|
| tt, −40 °C, 1.2 V | 22.61 | 1.014 |
| tt, 105 °C, 1.2 V | 16.40 | 0.752 |
| slow_hot models, −40 °C, 1.14 V | 22.97 | 1.095 |
| fast_cold models, 105 °C, 1.14 V | 14.93 | 0.614 |

`vref_lo` and `vmid` move by the same ratio. At the slow and cold crossing `vref_hi` is so high that MPP leaves saturation, and settling takes 0.86 µs.

The voltages are fixed multiples of Vgs of MN1. Scaled to `vref_hi`, this Vgs moves by about −1.8 mV/K and by about +138 mV (ss) and −122 mV (ff) against tt. The sign-off corners pair ss with 105 °C and ff with −40 °C, so the two effects cancel there and nowhere else. Adding a PTAT term of MOS devices can flatten tt over temperature, but then slow_hot and fast_cold move apart by the process shift. No ratio of the two meets ±30 mV at all the points above.

We kept the design that meets the sign-off corners. Meeting the whole range needs a reference that the process does not move, such as a bandgap on the kit's HBT or pn diodes, which the present device rules for this block do not allow, or a trim. The current fails only at the fast and hot crossing (−25%). There the fast process and the heat both lower Vgs, and the 10% low rppd makes up only part of it.
