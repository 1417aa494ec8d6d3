# Oscillator phase-noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the oscillator's phase noise
is an estimate. `benches/osc_noise.py` builds it from two parts: the impulse sensitivity function (ISF) of the
running core, measured with small charge kicks in one transient, and the noise of every device, taken from
`.noise` at bias points of the running cycle. The two are combined by the cyclostationary form of Hajimiri and
Lee (*A general theory of phase noise in electrical oscillators*, IEEE JSSC, 1998). Every figure it gives is a
schematic estimate.

## Bench

The deck holds the bias cell feeding `ib_vco` and `ib_cml`, the core with the band code and pair mask, the
coil, and the CML divider as the tank's next stage, with 18 fF on each divider output for the lane buffers'
inputs. The bias cell's other current outputs end in diode loads. Codes and enables come from DC levels
through 1 kΩ, and vtune comes from an ideal source. Those resistors are noiseless, because the noise of the
logic and of the filter's hold path is not the core's and is counted in the loop model.

## Method

1. A pre-run (4 ns, 3 ps steps) gives the period, the swing and the operating point. The operating point
   becomes a `.nodeset` for every later deck.
2. A DC probe feeds 1 µA into each varactor control net and each net that may swing, and records the DC
   transresistance among them.
3. Six static transients in one process give the frequency gains (note "Oscillator noise: the varactor
   gains against vtune's"): a reference, one run with a DC current drawn out of each group of varactor
   control nets (the p and n nets fed from one bias net), sized for a 10 mV fall, one with vtune 10 mV higher
   and one with 100 µA into `ct`. A run whose groups' gains together miss vtune's by more than 10% fails here.
4. The main transient (trap, a fixed step of T/200 throughout) starts from a `.ic` scaled to land on the
   settled swing and runs 24 cycles before the first kick. It then applies 24 differential kicks, a 2 ps
   triangle from `tank_n` into `tank_p`, spaced 4.618 cycles, so the kick phases follow a golden-ratio
   sequence. Even kicks carry +2 fC and odd kicks −4 fC. The last whole cycle, five cycles after the last
   kick has settled, gives the bias points below.
5. `.noise` runs at 16 instants of that quiet cycle. `tank_p`, `tank_n` and `ct` are held at the instant's
   voltages by sources through 1 mΩ noiseless sense resistors. Every other net that swings more than 30 mV and
   has a DC resistance between 2 kΩ and 1 MΩ (the varactor wells, the divider's clock inputs) is set to its
   instant's voltage by a noiseless current source, so that its noise paths are left as they are. Four
   analyses run at each instant, each printing every device's contribution:

| Output | Frequency | Used for |
|---|---|---|
| differential sense current, (i_p − i_n)/2 | f0 | white part |
| the same | offset | baseband part |
| common-mode sense current, i_p + i_n + i_ct | offset | pushing |
| Σ K_j · v(control net j) | offset | varactor bias network |

### Phase steps and the ISF

Every zero crossing of v(tank_p) − v(tank_n) outside 1.5 cycles after each kick is fitted by least squares
to one start time, one period, a slow drift (a polynomial of order 4 in the cycle count), a rise-to-fall
offset and one time shift for each kick. No unkicked reference run is needed, and the slow settling of the
varactor wells is taken up by the drift terms (note "Oscillator noise: Γ_dc and the drift under the kicks").
The steps are then fitted as Δφ_k = c + q_k · s(θ_k), where s is a Fourier series of up to 5 harmonics
in rad/C and c a common offset. Because the kicks carry charges of both signs, c is separable from the ISF.
θ is counted from the rising crossing of the differential voltage. The charge per radian is
q_max = 1/max|s|, and Γ = s · q_max, so Γ_rms and Γ_dc are shape figures (1/√2 and 0 for a sinusoidal tank).
Linearity is the gain of the −4 fC kicks over the +2 fC kicks on the common shape.

### Combination

For each device, with S_f0(θ) and S_off(θ) its differential current density at f0 and at the offset,
S_cm(θ) its common-mode current density, S_fm(θ) its density of frequency deviation, and ω_m the offset:

- white part: mean(s² · S_f0) / (2 ω_m²)
- baseband part: [mean(s · √max(S_off − S_f0, 0))]² / (2 ω_m²), so flicker and any other excess at the
  offset are upconverted by the cycle mean of Γ·α
- pushing: K_cm² · [mean(√S_cm)]² / (2 ω_m²)
- varactor bias network: [mean(√S_fm)]² / (2 ω_m²)

K_cm = dω/dI and each K_j = dω/dV come from the static runs, as cycle-by-cycle differences against the
reference over cycles 16 to 24. Each group's current also moves the other groups' taps through the bias
string, so the K_j solve the set of group runs, and the wells' share is taken off vtune's and the centre
tap's runs. The static gains are the ones that act at 1 MHz, where the wells (corner near 50 MHz) follow.

A varactor whose terminals other than the gate all sit on its control net has a capacitance set by the gate
to well voltage alone, so the sum of the K_j must equal the vtune gain with the opposite sign. A run whose
sum misses vtune's gain by more than 10% fails.

The tail's current reaches the tank at baseband only as common mode, so it appears under pushing, together
with the bias cell's noise that reaches the tail through `ib_vco`. Noise on the varactor wells (their
resistors and bias string) moves the frequency directly, so it appears under the varactor path.

The estimate assumes:

- every generator's transfer to the tank keeps its sign over the cycle
- the white density at the carrier's harmonics equals that at f0
- common-mode noise near the carrier's harmonics and differential noise on a varactor's p and n wells are
  neglected (the p and n halves cancel to first order)
- a held instant is quasi-static, so a swing-driven charge modulation reaches the estimate only through the
  two frequency paths

## Checks of the method

`tests/test_osc_noise.py` holds the unit tests. The last test kicks an LC tank (1 nH, 0.62 pF, 400 Ω, with a
noiseless tanh limiter) in ngspice with the same kicks and fits. The result is Γ_rms = 0.706 against 1/√2, and
q_max within 0.9% of C·V0. The white part comes out within 1.4% of the closed form
kT / (R C² V0² ω_m²), which is Leeson's form with F = 1 (*A simple model of feedback oscillator noise
spectrum*, Proc. IEEE, 1966).

## Results on the core as it stood

Design runs of `benches/osc_noise.py --band auto` with mask 0x00ff (8 pairs) and vtune at 0.5·vdd. Each
run folder holds the copy of the cells it used. Every figure is a schematic estimate at 1 MHz. The CPU time
counts the estimate alone, and the band search added 50 to 55 s.

| Corner | Band | f0, GHz | Total, dBc/Hz | Bias cell | Tail and enable | Varactor and bias | Fixed cross pair | Coil | One enabled pair | K_cm, MHz/mA | Kvco, MHz/V | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 6.426 | −99.7 | −102.5 | −104.2 | −114.7 | −113.8 | −117.5 | −124.8 | −37.9 | 229 | 241 s |
| slow_hot | 7 | 6.398 | −102.9 | −106.7 | −108.4 | −112.2 | −113.7 | −115.8 | −124.8 | −29.7 | 234 | 264 s |
| fast_cold | 8 | 6.382 | −100.1 | −102.6 | −104.6 | −117.4 | −115.3 | −120.2 | −126.3 | −29.0 | 212 | 261 s |

The core misses the specification's −106 dBc/Hz at every corner, and tt is the worst. The two largest groups
are the tail's baseband current through pushing. The largest single device is the tail's 50 kΩ gate filter
resistor (`xrfilt`, −105.7 dBc/Hz at tt), and next come the bias cell's mirror devices, whose current noise
reaches the tail through `ib_vco` and the same filter. Its corner near 300 kHz takes only about 10 dB off at
1 MHz. Without the two pushing groups, the tank, pairs and varactor network sum to about −109 dBc/Hz at tt.

- The ISF figures at tt were Γ_rms = 0.54, Γ_dc = −0.034 and q_max = 252 fC, with 6.8% scatter about the
  fit and a linearity of −0.6%.
- The held nodes came within 6 mV of their transient voltages.
- The sum of the well gains missed the vtune gain by 21 to 37% (−304 against 229 MHz/V at tt), which the
  equivalence above does not allow. Static runs at tt (70 cycles from the operating point, the last 20
  averaged) settle it. A 10 mV vtune step gives 250 MHz/V, and 14 nA held in each well moves the wells by 11.1,
  9.9 and 1.4 mV and the frequency by −1.97 MHz, where the fitted well gains predict −2.43 MHz. The fitted well
  gains are therefore about 23% high (scaled down by 1.23 they sum to −247 MHz/V, against the static 250), so
  the varactor path is about 1.8 dB pessimistic. The fitted vtune gain is 8% low. Both windows are shorter
  than the swing's settling, which the fit takes as instantaneous.
- On an earlier version of the core, the fitted K_cm (−36.3 MHz/mA) was 6% below a static run with 100 µA
  held in `ct` (−38.6 MHz/mA), so the pushing groups may be about 0.5 dB optimistic.

## Calling it

`osc_noise.estimate(run_dir, header, netlist, vdd, band, vtune, mask, offset_hz=1e6, tag="")` returns a
dictionary with `pn_dbc`, the ISF figures (`gamma_rms`, `gamma_dc`, `qmax_c`, `isf_linearity`,
`isf_scatter`), the frequency gains and `gain_miss`, `sources` (dBc/Hz by group), `parts` (each group by
path), `array_share_pct`, `largest_source`, the ten largest `devices`, `core_other`, `main_steps` and
`cpu_s`. The tag prefixes every file name, so that two estimates can share a run folder. The header is the
corner's model lines with `.param vdd` and `coilq`. The netlist must hold `bias`, `vco_core`, `coil` and
`div2_cml`. Device groups come from the core's connectivity and not from instance names, so the flat
extracted core groups as the schematic does (note "Oscillator noise: source groups on the extracted core"):

| Group | Devices |
|---|---|
| `pair K` | what mask pin `mK` reaches without crossing a port of the core or a pMOS well, for an enabled bit K |
| `disabled pairs` | the same for the pins off in the mask |
| `gate rail` | what the wells of the pairs' devices reach, the rail that every pair's switch driver shares |
| `fixed cross pair` | MOS with the gate on one tank node and drain or source on the other, and what their sources reach |
| `varactor and bias` | MOS with drain tied to source, and every device their control nets reach |
| `bank switches` | what the band pins reach |
| `tail and enable` | what `ib_vco` and `vco_en` reach |
| `core other` | any other device of the core, listed in the log |
| `coil`, `divider load`, `bias cell` | the other cells |

Capacitors join no two nets into a group. Each takes the group of a device on one of its nets, and the plain
extracted capacitors that touch only ports make no noise and are left out of the list.

A design run is `python3 benches/osc_noise.py --corner tt --band auto --vtune 0.6 --mask 0x00ff`. It writes
its decks and logs under `build/run/osc_noise/CORNER/`, and `--band auto` picks the band nearest 6.4 GHz at
that vtune from pre-runs.
