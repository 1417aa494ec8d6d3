# Setting up the phase-noise estimate

These attempts failed on the way to the estimate in the oscillator phase-noise note. Each figure is a
schematic design run at tt, band 7, vtune 0.6 V, mask 0x00ff, on the core as it stood that evening.

## Operating points with gmin stepping

The first DC probe took 60 s of CPU for 74 operating points. Every `op` in the control block started from
zero, failed the plain Newton attempt on the bias cell's start-up loop and went through dynamic gmin stepping
(504 iterations each). The pre-run now prints its operating point, and every later deck carries it as a
`.nodeset`. An operating point then takes 5 iterations.

## A full-swing .ic through the coil

The first main run started from `.ic` at the settled differential swing (1.07 V). The operating point holds
that voltage across the coil's winding, which is a few ohms at DC, so about 170 mA flowed in the inductors at
t = 0. The first swing reached 4.5 V, the varactor wells were pumped off their bias, and the frequency was
still drifting when the kicks began. The energy of that DC current sets the first swing. The pre-run therefore
starts from 0.4 V, records its first swing (2.67 V, so a gain of about 6.7), and the main run's `.ic` is scaled
to land on the settled swing.

## Kicks in an unsettled oscillator

With 16 cycles of settling, the kicks of the first run fell while the varactor wells relaxed (time constant
near 1.6 ns). Every kick then showed a common step of about −8 mrad, whatever its sign. The fit now carries a
quadratic drift term and a common per-kick offset, which the two kick signs make separable, and settling is
24 cycles.

## Kick spacing

We compared three runs of the same deck:

| Run | Kicks | Spacing, cycles | Settling, cycles | Instants | Γ_rms | q_max, fC | Scatter | Linearity | Tank white parts | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| A | 24 | 3.618 | 16 | 16 | 0.539 | 250 | 9.0% | −3.3% | coil −119.3, fixed pair −114.9 dBc/Hz | 208 s |
| B | 40 | 5.618 | 40 | 32 | 0.651 | 319 | 2.6% | −2.9% | coil −119.8, fixed pair −115.4 dBc/Hz | 390 s |
| C | 24 | 4.618 | 24 | 16 | 0.589 | 283 | 5.5% | −0.4% | coil −119.6, fixed pair −115.2 dBc/Hz | 234 s |

Γ_rms and q_max move together, because q_max is taken at the fit's peak, and the rms sensitivity
(Γ_rms/q_max) of C is within 1% of B. The white parts of C are within 0.3 dB of B. Run A's Γ_dc (−0.024
against 0.002 in B) gave the coil a baseband part of −125 dBc/Hz that B does not show. C is the default.

## The centre-tap gain behind the well steps

In runs A and B, the 100 µA step into `ct` came after the varactor-well steps, while the wells were still
ramping. The regression gave −31.6 MHz/mA. Its result rested on the well gains, because the ramps moved the
frequency by about 1.3 MHz during the `ct` window against the 3 to 4 MHz of the step itself. The `ct` step now
comes first, on still wells, and gives −36.3 MHz/mA (run C). A pair of static runs on the same core, with
100 µA held in `ct` from the operating point and 110 cycles each, gives −38.6 MHz/mA.

## Well steps too small to fit

The first well steps were sized on each net's whole DC resistance (about 240 kΩ, most of it the slow bias
string behind the tap), so the wells moved by only 0.1 to 0.2 mV within a window, and the steps stayed on,
so the groups' ramps overlapped. The gains came out with mixed signs (+78, −148 and −71 MHz/V at tt), and at
fast_cold their sum (−279 MHz/V) missed the vtune gain (+215 MHz/V) by 30%. The steps are now sized on the
resistance that the group's p and n nets do not share (the 15 kΩ well resistors), last 8 cycles, and are
switched off again, so each group's response has its own shape.
