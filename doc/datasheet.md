# gulf-array datasheet

gulf-array is an integer-N charge-pump PLL for the clock of a stacked-memory PHY on IHP SG13G2 at 1.2 V. It
multiplies a 200 MHz reference by 32 to 6.4 GHz in an LC oscillator and gives 3.2 GHz I and Q lane clocks
through a CML divide-by-2 and two CML-to-CMOS buffers. The oscillator's core is an array of 16 switchable
near-minimum nMOS pairs, of which a stored mask enables exactly `K_SEL` = 8, beside a fixed cross pair that
gives the start-up gain.

Figures are transistor simulations, or the phase-domain model fed with parameters that the same bench
measured on the transistors at that corner; each says which. In every transistor run from this issue on, the
oscillator core is the one extracted from its layout (capacitance only, marked "extracted core"), and the
other blocks are schematics with junction areas and estimated wire loads. Figures from runs before the
layout say "schematic" and are kept only where no run has replaced them. Phase noise and jitter are
estimates from simulated sensitivities and device noise (ngspice has no periodic noise analysis and its
devices are silent in transient); no figure here is the jitter of a noiseless run.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.2 V within 5% |
| Temperature | −40 to 105 °C |
| Reference | 200 MHz, CMOS levels, through 100 Ω with 40 ps edges in the benches |
| Output | 3.2 GHz I and Q, each with its complement, 150 fF load on each output |
| Mask | exactly `K_SEL` = 8 of 16 pairs; the benches use pairs 0 to 7 |
| Pump trim | `icp[1:0]` = 1 (default) |

The results table of the README holds every row of the specification at the three corners; the sections
below give the runs behind them.

## Closed loop

The loop bench (`python3 benches/loop.py --corner CORNER`, run folders `build/run/loop/CORNER`, extracted
core) takes the two-run path at every corner. It finds the band and lock point by its own tuning runs, then
runs the whole transistor deck for 30 reference cycles from a start of its choosing (the step run), settles
the transistor detector, pump, filter, bias and monitor with a behavioural feedback stand-in fitted to its
tuning runs (the settling run), and runs ten reference cycles of the whole deck from that settled state (the
lock run). `correction_ps` comes from the step run, `lock_err_ps`, `cycles_per_ref` and `power_mw` from the
lock run, and the model is compared with the step run.

| Figure | tt | slow_hot | fast_cold | Run |
|---|---|---|---|---|
| Band and lock point of the deck | 6, 0.525 V | 7, 0.493 V | 4, 0.511 V | step |
| Start: feedback error at the stepped comparison, vtune off the deck's lock point | −339.6 ps, +88.1 mV | −352.0 ps, +76.1 mV | +352.4 ps, −62.2 mV | step |
| Correction in ten cycles, \|e₀\| − \|e₁₀\| | 134.1 ps | 142.1 ps | 170.7 ps | step |
| Settled error, mean of the last ten cycles | +1.0 ps | −2.2 ps | +3.0 ps | settle |
| Worst error over the last ten reference cycles | 12.7 ps | 17.0 ps | 8.2 ps | lock |
| Oscillator cycles per reference cycle | 31.9965 | 32.0014 | 32.0030 | lock |
| Supply power with lane loads | 14.0 mW | 11.1 mW | 16.9 mW | lock |
| Pump charge per unit of phase error, up and down | 247.9, 263.8 µA | 225.0, 233.4 µA | 273.0, 289.1 µA | pump_pulse |
| Model bandwidth and margin at the lock point | 3.84 MHz, 57.4° | 3.87 MHz, 55.5° | 3.69 MHz, 58.4° | model |
| Model against the step, larger of timing and peaking error | 4.0% | 5.9% | 2.7% | model and step |
| CPU of the corner (machine loaded) | 3,175 s | 3,305 s | 3,235 s | all |

These runs are on the extracted core as the note "vco_core: the extracted core simulated eight times
slower" describes them (resistors and metal islands still as Magic wrote them), and with R1 at 13.35 kΩ,
before the change of the note "lpf: bandwidth under 3 MHz at slow_hot with the extracted core"; CI's
sign-off run is on the netlist and filter as they now stand. The charge-per-pulse run holds the filter by
`.ic`, and where no operating point is found that way, ties it to the lock point through 1 GΩ, and then
without the 1 TΩ shunts on every node.

![Phase error of the loop bench's runs](lock_transient.png)

## Oscillator

Runs: `python3 benches/blocks.py --corner CORNER` (run folders `build/run/blocks/CORNER`), band edges over the
window 0.25·vdd to 0.75·vdd with 8 pairs, the extracted core driving its divider, fed by the bias cell.
Kvco is the secant between neighbouring points of thirteen over the window, about 50 mV apart.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Lowest and highest frequency over every code | 6.041 to 6.703 GHz | 6.043 to 6.785 GHz | 6.027 to 6.606 GHz |
| Smallest overlap of neighbours, share of the step | 287% | 238% | 345% |
| Largest step near 6.4 GHz | 38.1 MHz | 43.6 MHz | 32.1 MHz |
| Accept window in MHz, band nearest vmid | 91.6 MHz | 91.5 MHz | 90.9 MHz |
| Bands that hold 6.4 GHz, lock point | 4 (0.321 V) to 8 (0.890 V) | 6 (0.389 V) to 8 (0.702 V) | 2 (0.371 V) to 6 (0.871 V) |
| Kvco over the window in those bands | 196 to 288 MHz/V | 188 to 299 MHz/V | 210 to 270 MHz/V |
| Differential amplitude at the lock point nearest vmid | 1.09 V | 0.91 V | 1.26 V |
| Phase noise at 1 MHz, 8 pairs (estimate) | −109.5 dBc/Hz | −108.5 dBc/Hz | −110.2 dBc/Hz |
| Largest sources at 1 MHz (estimate) | fixed pair −114.7, varactor bias −115.6, other core −116.7, tail −118.3 dBc/Hz | varactor bias −113.6, fixed pair −114.0, other core −115.9, coil −116.2 dBc/Hz | fixed pair −115.5, tail −116.8, varactor bias −117.3, other core −117.5 dBc/Hz |
| Spread over four masks under mismatch (seed 7): Kvco, amplitude | 0.04%, 0.15% | 0.05%, 0.18% | 0.05%, 0.13% |

The core's resized bank puts four or five bands on 6.4 GHz with steps of 32 to 44 MHz (note "vco_core: the
extracted tank sat 1.1 GHz low"). The source named "other core" gathers the devices that the noise
estimate's grouping does not place in the flat extracted netlist; it finds the array's pairs by their
subcircuit, which the extraction no longer has (read in `benches/osc_noise.py`).

![Tuning curves](tuning_curves.png)

The core's own deck (`benches/vco_core.sp`, schematic before the layout, with the bank and centring cap
of then and estimated wire loads; not run again) gave, with 8 pairs and the bias cell's current:

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Start-up loop gain, code 7, vtune 0.6 V | 4.16 | 2.92 | 5.60 |
| Start-up loop gain, codes 14 and 15 | | 2.44 to 2.48 | |
| Largest peak across any device's terminals, every code | | | 1.407 V |
| Differential amplitude (peak), every code | 1.04 to 1.22 V | 0.83 to 1.06 V | 1.22 to 1.38 V |
| Start-up from `vco_en` to 90% of the amplitude | 3.1 ns | 5.6 ns | |
| Supply current | 2.96 mA | | |
| Pushing | −29.5 MHz/mA | | |
| Capacitance on vtune at 0.3, 0.6, 0.9 V | 383, 303, 161 fF | 363, 280, 154 fF | 404, 334, 214 fF |

`make drift` (band 8, tt process, 1.2 V, schematic before the layout) gives a drift of 37.3, 40.8 and 49.2 MHz from −40 to
105 °C at vtune 0.3, 0.6 and 0.9 V, the frequency falling as the core heats.

## Layout of the oscillator core

The core is drawn by `layout/vco_core.tcl` from the kit's Magic generators (`make gds`) and signed off by
`signoff run signoff/vco_core.toml`: zero errors in the kit's KLayout deck, an LVS match against
`cells/vco_core.sp`, and the `core` row on the extracted core at every corner. The coil stays outside as its
pi model. The sixteen pairs, the fixed pair, the bank and the varactor slices stand in one strip between two
TopMetal1 rails, each cell mirrored about the strip's axis so that both tank nodes see the same wiring;
buses on metal3 run under the strip, and the tail and the varactors' bias string sit below them.

| Figure | Value | Run |
|---|---|---|
| Cell, width by height | 317.5 by 187.0 µm (59,380 µm²) | sign-off of `vco_core` |
| Extracted wiring capacitance, all nets | 2,728 fF | Magic, capacitance only |
| On tank_p, tank_n | 127, 133 fF (77, 65 fF of it to vss, 14 fF between them) | Magic |
| On vtune, ct | 125, 121 fF | Magic |
| Devices | 664 fingers of 159 transistors, 19 MIM caps (32 units), 20 rppd (150 segments) | Magic |

The bands moved down with the extraction; the note "vco_core: the extracted tank sat 1.1 GHz low" gives the
attempts. The core bench (`core`, band 0 at 0.9 V and band 15 at 0.3 V, 8 pairs, coil and divider load):

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Schematic without wire loads | 8.013 / 6.788 GHz | 8.192 / 6.803 GHz | 7.819 / 6.761 GHz |
| Extracted | 6.703 / 6.041 GHz | 6.793 / 6.047 GHz | 6.596 / 6.024 GHz |
| Shift | −16.3% / −11.0% | −17.1% / −11.1% | −15.6% / −10.9% |
| Cover of 6.25 to 6.55 GHz, extracted | 153 MHz | 203 MHz | 45 MHz |

The schematic rows are `signoff sim signoff/vco_core.toml core --schematic` at each corner; the extracted
rows are design runs of the same bench on the netlist as sign-off simulates it (`python3 benches/cover.py
--corner C`, `build/run/cover/C`). Every bench simulates the extraction with each device's fingers joined and the
couplings under 0.2 fF moved to vss (`make extracted`, note "vco_core: the extracted core simulated eight
times slower").

![Layout of vco_core](layout.png)

## Loop model and noise

Runs: the blocks bench as above. The model takes the pump's charge per unit of phase error from a run of the
detector and pump into the filter (`pump_pulse`), the filter fitted to an `.ac` run of the filter cell with
the pump, the core's varactors and the monitor on it, and Kvco at both ends of each band's window.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Pump current DC at `icp` 0, 1, 2, 3 | 227, 298, 369, 439 µA | 199, 262, 324, 385 µA | 260, 342, 422, 502 µA |
| Charge per unit of phase error, up and down | 243.8, 269.1 µA | 221.8, 240.5 µA | 268.2, 291.9 µA |
| Filter as the pump node and vtune see it, fitted to 50 MHz | R1 13.9 kΩ, C1 21.6 pF, C2 0.47 pF, R3 2.3 kΩ, C3 0.61 pF | R1 15.5 kΩ, C1 23.8 pF, C2 0.54 pF, R3 1.9 kΩ, C3 0.49 pF | R1 12.4 kΩ, C1 19.5 pF, C2 0.36 pF, R3 1.7 kΩ, C3 0.68 pF |
| Bandwidth at the smallest and largest Kvco | 3.20 to 4.51 MHz | 3.10 to 4.65 MHz | 3.39 to 4.23 MHz |
| Phase margin | 55.2° to 60.2° | 55.0° to 61.7° | 57.8° to 60.1° |
| Jitter of the 3.2 GHz output, 10 kHz to 100 MHz | 0.82 ps | 0.73 ps | 0.91 ps |
| Closed-loop noise at 1 MHz: total, pump, oscillator | −101.6, −101.8, −121.5 dBc/Hz | −102.9, −103.1, −120.8 dBc/Hz | −100.3, −100.4, −122.0 dBc/Hz |
| Pump's output current noise at 1 MHz, both sources on | 53 pA/√Hz | 42 pA/√Hz | 67 pA/√Hz |
| Hold path at vtune at 1 MHz, and with Kvco | 2.5 nV/√Hz, −127.7 dBc/Hz | 3.4 nV/√Hz, −124.5 dBc/Hz | 2.0 nV/√Hz, −130.0 dBc/Hz |

The blocks design runs of this table are on the extracted core with R1 at 13.9 kΩ; the transistor rows
are extracted core and schematic pump, filter and bias, the rest model.

![Phase noise by source](phase_noise.png)

The reference is assumed to be a 200 MHz source of −150 dBc/Hz at 100 kHz with a −160 dBc/Hz floor, and the
feedback divider and PFD an input-referred −150 dBc/Hz at 200 MHz; neither is simulated. The oscillator's
free-running noise enters the model as its 1 MHz estimate falling 20 dB a decade.

## Pump and static phase error

The pump bench (`python3 benches/pump.py --corner CORNER`, schematic pump, filter, detector and bias
around a behavioural 200 MHz oscillator and divider of the testbench, with the extracted core and the
monitor on vtune) locks at 0.25·vdd, 0.5·vdd and 0.75·vdd in turn, with Kvco from its own tuning runs of
band 7 at each point.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Static phase error at 0.25, 0.5, 0.75·vdd, nominal, extracted core | 4.2, 3.6, 0.3 ps | 4.2, 4.0, 4.0 ps | 4.4, 2.1, −1.0 ps |
| Reference spur at those points, extracted core | −80.6, −73.3, −68.8 dBc | −90.2, −73.8, −68.9 dBc | −81.9, −74.2, −69.5 dBc |
| Ten mismatch samples, worst static error, extracted core (CI of 47a46e8) | −18.1 to +16.0 ps | −18.9 to +26.4 ps | −14.7 to +10.4 ps, 8 of 10 |
| The same on the schematic core, before the layout | −17.8 to +16.1 ps | −18.7 to +26.3 ps | −14.5 to +10.6 ps |

The nominal runs are `python3 benches/pump.py --corner C` (`build/run/pump/C`) on the extracted core with
its bias-string and filter resistors still in segments (the netlist before the last step of the note
"vco_core: the extracted core simulated eight times slower"); the mismatch samples are
`signoff sim signoff/pll.toml pump --corner C --samples 10` on the schematic core, after C2 was added to the
filter, and were not run again on the extracted core outside CI. In the clean-clone CI of commit 47a46e8
two fast_cold samples gave no value: sample 3 found no operating point at 0.25·vdd after the bench's
retries, and sample 9's lock run lost its feedback edge (pending `pll:spec:static_phase`). The
sample figures are the bench's measurement as it now stands, applied to the lock runs of
`build/run/samples_first/C` (tt, and slow_hot and fast_cold samples 8 to 10) and `build/run/samples/C`. The
mismatch of the pump alone is 1.80% at worst over ten seeds at slow_hot (a DC copy of the pump's deck).

## Start-up and control

The logic runs on `clk_ctl`, 100 MHz from the reference, and the host reaches it by APB3. A start
(CTRL enable and start) raises `bias_en`, then `vco_en`, releases the dividers and searches the band by
counting `fb2` for 128 cycles of `clk_ctl` at each of four trial codes with vtune held at vmid. `hold` then
falls, and after 2 µs the accept window is read. Outside it the band steps once towards the window, at most
twice, and the lock detector takes over. With auto relock set, a loss of lock starts the search again. The
waits and windows are in `rtl/pll_timing.svh`, and the design note "Control logic" gives the rules in full.

| Figure | tt | slow_hot | fast_cold | Run |
|---|---|---|---|---|
| Cold-start lock, worst path (two retries and a return), from the start | 16.84 µs | 17.11 µs | 16.60 µs | model, `build/run/blocks/CORNER` |
| Last fall of `hold` on that path | 15.59 µs | 15.59 µs | 15.59 µs | model, checked against the RTL |
| Settling after it, to 10 ps, lock point at a wide-window end | 1.25 µs | 1.52 µs | 1.01 µs | model |
| Lock flag on the measured band map, no retry, from the start | 12.37 µs | | | RTL against the plant, `build/run/logic` |

### Registers

| Address | Register | Bits |
|---|---|---|
| 0x00 | CTRL | 0 enable, 1 start (reads 0), 2 manual band, 3 auto relock, 5:4 icp (reset 1), 6 test hold |
| 0x04 | STATUS | 0 locked, 1 loss of lock (sticky, write 1 to clear), 2 cal_done, 3 cal_fail, 5:4 cause, 11:8 state, 12 mask refused (sticky, write 1 to clear) |
| 0x08 | BAND | 3:0 band in use; a write sets the code for manual mode |
| 0x0C | MASK | 15:0 pair mask, reset 0x00FF |
| 0x10 | COUNT | 8:0 last window count |
| 0x14 | ID | 0x64170001 |

A MASK write without exactly `K_SEL` = 8 ones keeps the old mask, sets bit 12 of STATUS and answers with
`pslverr`. So does an access to an unmapped address. The fail causes are 1 (no tuning: the first two trial
counts differ by less than 3), 2 (a retry would step past code 0 or 15) and 3 (the counter saw no `fb2`, or no
lock within `T_LOCK_WAIT` after the search). The states are 0 off, 1 bias, 2 oscillator, 3 dividers, 4 search,
5 manual band, 6 acquiring, 7 locked and 8 failed.

### Bring-up code

`pll_bringup(bus, stored, &status)` in `fw/pll_bringup.c` takes the bus's read, write and wait functions
and the mask and `icp` that production test stored (`icp` −1 when none was stored). It polls STATUS every
100 `clk_ctl` cycles, at most 60 times, and on any failure after the start it clears CTRL, which parks the
loop with the bias, oscillator and dividers off and `hold` high.

| Return | Meaning |
|---|---|
| 0 | Locked; the loss-of-lock flag has been cleared |
| −1 | The ID register does not read 0x64170001 |
| −2 | The stored mask has not exactly 8 pairs, or MASK did not take it |
| −3 | `cal_fail`; `status` holds STATUS with its cause |
| −4 | Neither lock nor `cal_fail` within the 60 polls |
| −5 | The stored `icp` is outside 0 to 3 |

## Blocks

Figures from each block's own design deck in `benches/` (schematic), at the three sign-off corners.

| Block | Figure | tt | slow_hot | fast_cold | Deck |
|---|---|---|---|---|---|
| bias | 20 µA outputs | 20.03 µA | 17.95 µA | 22.45 µA | `bias.sp` |
| bias | `ib_cp` at `icp` 0, 1, 2, 3 | 14.9, 19.9, 24.9, 29.8 µA | 13.4, 17.8, 22.3, 26.7 µA | 16.7, 22.3, 27.9, 33.5 µA | `bias.sp` |
| bias | vref_lo, vacc_lo, vmid, vacc_hi, vref_hi as shares of vdd | .2499, .3499, .4992, .6498, .7498 | .2500, .3498, .4988, .6496, .7494 | .2499, .3500, .4996, .6502, .7503 | `bias.sp` |
| bias | settling after `en` | 298 ns | 429 ns | 214 ns | `bias.sp` |
| bias | vmid noise at 1 MHz | 16.1 nV/√Hz | 21.4 nV/√Hz | 12.4 nV/√Hz | `bias.sp` |
| pfd | reset pulse | 285 ps | 392 ps | 211 ps | `pfd.sp` |
| cp | Icp up / down at 0.5·vdd | 299.6 / 299.8 µA | 292.4 / 292.6 µA | 308.2 / 308.4 µA | `cp.sp` |
| cp | worst mismatch over the window | 0.24% | 0.81% | 0.17% | `cp.sp` |
| cp | leakage into out | 0.02 nA | 0.40 nA | 0.04 nA | `cp.sp` |
| lpf | capacitance the pump node sees, C2 included | 1030 fF | 1069 fF | 997 fF | `lpf.sp` |
| lpf | hold path noise at vtune, 1 MHz | 2.50 nV/√Hz | 3.47 nV/√Hz | 2.01 nV/√Hz | `lpf.sp` |
| div2_cml | divides 5.5, 6.4 and 7.5 GHz | yes | yes | yes | `div2_cml.sp` |
| div2_cml | free-running output with no input | 3.80 GHz | 3.46 GHz | 4.04 GHz | `div2_cml.sp` |
| cml2cmos | duty cycle | 48.3% | 48.1% | 50.1% | `cml2cmos.sp` |
| cml2cmos | I/Q skew | 0.01 ps | 0.01 ps | 0.01 ps | `cml2cmos.sp` |
| cml2cmos | input capacitance | 8.7 fF | 8.3 fF | 9.0 fF | `cml2cmos.sp` |
| div16_tspc | divides at 4.0 GHz input | | yes | yes | `div16_tspc.sp` |
| div16_tspc | divides the real lane clock at 2.9 and 3.6 GHz | | yes | yes | `div16_tspc.sp` |
| vtune_mon | trip points rising, vt_lo, va_lo, va_hi, vt_hi | 0.306, 0.426, 0.785, 0.905 V | | | `vtune_mon.sp` |
| vtune_mon | hysteresis, static | 9.8 to 10.3 mV | 10.7 to 11.7 mV | 8.6 to 9.6 mV | `vtune_mon.sp` |
| div2_clk | output, duty | 100 MHz, 49.8% | 100 MHz, 49.7% | 100 MHz, 49.8% | `div2_clk.sp` |

## Power by block at tt

From each block's own deck at tt (schematic), against the design budget.

| Block | Power | Budget | Deck |
|---|---|---|---|
| vco_core | 3.55 mW | 3.6 mW | `vco_core.sp` |
| div2_cml | 2.25 mW | 3.6 mW | `div2_cml.sp` |
| cml2cmos, each with its lane load | 3.12 mW | 3.0 mW | `cml2cmos.sp` |
| pfd | 0.07 mW | 0.4 mW | `pfd.sp` |
| cp, with its 20 µA bias | 0.56 mW | 0.9 mW | `cp.sp` |
| bias, with its outputs | 0.29 mW | 0.3 mW | `bias.sp` |
| div2_clk, each | 0.01 mW | 0.15 mW | `div2_clk.sp` |
| vtune_mon, with its bias | 0.07 to 0.11 mW | 0.2 mW | `vtune_mon.sp` |

## Limitations

- The kit's mismatch models vary threshold and mobility, not the trap count behind the flicker variance of
  near-minimum devices, so a simulated selection gain of the mask search is a lower bound. The spread over
  masks above is the kit's mismatch only.
- The fixed cross pair's noise lies above that of the whole array, which lowers what a mask can gain.
- The analog benches hold the band, mask, `icp` and `hold` as static levels. The logic is simulated
  against the phase-domain plant of the logic bench, not inside the transistor deck.
- What is not met or not built yet is listed in `signoff/pending`.
