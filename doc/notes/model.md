# Phase-domain model

The model in `model/` describes the loop in the phase domain with NumPy and SciPy. The open-loop gain is

G(s) = Icp/(2π) · Z(s) · 2π·Kvco/s · 1/N · e^(−s·T/2)

with Icp in A, Kvco in Hz/V, N = 32 and T = 5 ns. The factor e^(−s·T/2) is the pump's sampling lag, which costs 180·f·T degrees at f (9° at 10 MHz). Z(s) is the transimpedance from the pump node to vtune of the third-order filter: R1 in series with C1 from the pump node to ground, C2 at the pump node, R3 from the pump node to vtune and C3 at vtune. C2 and C3 are counted as the nodes see them, so the pump's output capacitance adds to C2, and the varactors, the monitor inputs and any switch junctions add to C3.

`Loop.crossover()` returns the open-loop unity-gain frequency and the phase margin there, and `Loop.closed_loop()` returns N·G/(1+G) from reference phase to output phase.

## Noise

Every source is given as its own L(f) in dBc/Hz (single-sided, half of S_φ) or as a current density, and passes through its own transfer to the 6.4 GHz output.

| Source | Input | Transfer to the output |
|---|---|---|
| `oscillator` | free-running L(f) at 6.4 GHz | 1/(1+G) |
| `bias` | bias noise reaching the oscillator, L(f) at 6.4 GHz | 1/(1+G) |
| `reference` | L(f) at 200 MHz, default −150 dBc/Hz at 100 kHz falling 10 dB a decade to a −160 dBc/Hz floor | N·G/(1+G) |
| `divider_pfd` | input-referred L(f) at 200 MHz | N·G/(1+G) |
| `pump` | output current noise in A²/Hz with both sources on, as a number (all white floor) or an (f, density) table with its floor `pump_floor`; the floor passes with the duty d = `pump_duty` (default 300 ps/5 ns) and the excess above it with d², because the sources run all the time and are steered to the filter only during the reset pulse | (2π/Icp)·N·G/(1+G) |
| `filter` | 4kTR of R1 and R3 at `temp_k` (default 300.15 K) | own transfer to vtune, then 2π·Kvco/s and 1/(1+G) |

A source in series with R1 acts at vtune as Z(s)/(R1 + 1/(s·C1)). A source in series with R3 sees the pump node's shunt impedance, R3 and C3 as a divider, because the pump's output is a current source.

`Loop.jitter()` integrates 2·10^(L/10) of the total over 10 kHz to 100 MHz, exactly for a power law between grid points. At the 3.2 GHz output the phase in radians halves and the period doubles, so the rms jitter in seconds is the same as at 6.4 GHz. A flat −120 dBc/Hz over that band gives 0.352 ps.

## Step response

`Loop.step()` runs the loop cycle by cycle with the pump's real pulses. The PFD is modelled as two flip-flops: the reference edge sets UP, the feedback edge sets DN, and both clear 300 ps (`t_reset`) after both are set. Between events the pump current is constant, and the filter advances exactly in its three modes. The RC network's modes are real, and one of them is at zero because no resistor returns to ground. The oscillator's cycle count integrates N·f_ref + Kvco·(vtune − vlock), and a feedback edge falls where the count reaches N. Because UP and DN overlap during the reset, unequal pump currents leave a static error of t_reset·(Idn − Iup)/Iup, 6.1 ps for 2%.

We do not use `scipy.linalg.expm` in the step loop. On a machine loaded by simulations its BLAS threads slowed it so much that a 1500-cycle run took about two minutes instead of under a second.

## Filter values

`model/netlist.py` reads the filter cell and applies the kit's model cards. An rppd instance is rsh·l/(w + 0.012 µm) plus 35 Ω·µm/w for each of its two contacts, with its own temperature coefficients for the body and the contacts, and it carries 90 aF/µm² and 25 aF/µm of fixed capacitance at each end. A cap_cmim is 1.5 fF/µm² of area plus 0.04 fF/µm of perimeter. The perimeter term does not follow the cap corner. Resistors that no rppd path joins to the pump node (the filtered vmid) and every MOS device are left out and listed, so the hold switch's junctions must be given as a load. We checked these formulas against ngspice with the kit's models at tt (`build/run/model/kit_check.sp`). An rppd of 1 × 69 µm gave 17797.28 Ω at 27 °C, 17631.65 Ω at −40 °C and 18070.29 Ω at 105 °C, and a 44.7 µm square cap_cmim gave 3.004287 pF. The formulas agree to 3 ppm.

`python3 model/design.py --pump-cap C --varactor-cap C --monitor-cap C` prints the filter as seen, C1/(C2+C3), the zero and the R3-C3 pole, and the bandwidth and margin at nominal and at the eight corners of Icp·Kvco ±25% with R and C ±10%. Icp defaults to 300 µA and Kvco to 250 MHz/V. R3's switch pair (`XMsn`, `XMsp`) counts as one closed resistor of `--switch-ohms` (450 Ω by default, near mid-window); before this option the script stopped on the filter cell as built, because the switch broke the rppd chain from the pump node to vtune.

`Filter.fit()` fits the five values to a measured transimpedance table. Note that v(vtune)/i(pump node) fixes only four combinations of them (R1·C1, C1+C2+C3 and two more), so a one-parameter family of filters matches it exactly with the same loop gain and different resistor noise. To fix all five, the pump node's own impedance v(in)/i(in) from the same .ac run must be passed as `z_in`. Without it, the fit returns the member nearest to a given guess, or the member with C2 = C3. A fit whose rms relative error exceeds 2% is refused.

## Tests

`tests/test_model.py` checks the model against known answers:

- A second-order loop (C2 and C3 at 1e-21 F, no lag) against the closed forms of crossover, margin, natural frequency and damping, for two filters.
- The lag's phase of −180·f·T and the margin it costs at crossover.
- A flat L(f) integrated over 10 kHz to 100 MHz, and the same jitter in seconds after the divide-by-2.
- The in-band levels of reference, divider and pump (N² and (2π/Icp)²), and R1 and R3 noise at 100 Hz against their capacitive dividers.
- A 5 ps step against the sampled continuous-time linear loop at 1.2 MHz bandwidth (within 3% of the step), where twice the pump current misses by more than 20%.
- The signs: a late feedback edge turns UP on and raises vtune, and a high vtune makes the next feedback edge early by 32/f_vco − T.
- The static error of a 2% pump mismatch, in both directions.
- The fit recovering all five values with `z_in`, and failing on a reversed, garbled, short or non-numeric table.
- None, NaN, infinity, zero, a negative value, a string and a bool for every parameter, all refused.
- The netlist reader on a case with a split R1, a filtered vmid and a MOS switch, and its refusal of a capacitor across R3.
