# gulf-array datasheet

gulf-array is an integer-N charge-pump PLL for the clock of a stacked-memory PHY on IHP SG13G2 at 1.2 V. It
multiplies a 200 MHz reference by 32 to 6.4 GHz in an LC oscillator and gives 3.2 GHz I and Q lane clocks
through a CML divide-by-2 and two CML-to-CMOS buffers. The oscillator's core is an array of 16 switchable
near-minimum nMOS pairs, of which a stored mask enables exactly `K_SEL` = 8, beside a fixed cross pair that
gives the start-up gain.

Figures are transistor simulations, or the phase-domain model fed with parameters that the same bench
measured on the transistors at that corner; each says which. In every transistor run since the core was drawn, the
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

The loop bench (`python3 benches/loop.py --path two-run --corner CORNER`, extracted core, other blocks
schematic) takes the two-run path at every corner, as its command in `signoff/pll.toml` says. It finds the
band by its own tuning runs, and the whole deck's own lock point and Kvco from two runs of the whole deck
with vtune held and the dividers in reset. The preset sits 60 mV from that lock point on the side towards
vmid that the tuning runs' lock point gives, and the feedback edge starts late when vtune starts low, so the
signs differ between corners. It then runs the whole transistor deck for 30 reference cycles from that start
(the step run), settles the transistor detector, pump, filter, bias and monitor with a behavioural feedback
stand-in fitted to its tuning runs (the settling run), and runs ten reference cycles of the whole deck from
that settled state (the lock run). `correction_ps` comes from the step run, `lock_err_ps`, `cycles_per_ref`,
`power_mw` and the spur from the lock run, and the model is compared with the step run. The chains run side
by side, two ngspice processes a corner.

| Figure | tt | slow_hot | fast_cold | Run |
|---|---|---|---|---|
| Band and the deck's lock point | 6, 0.583 V | 7, 0.530 V | 4, 0.583 V | held-vtune runs |
| Kvco of the tuning runs and of the whole deck | 254, 231 MHz/V | 261, 252 MHz/V | 240, 216 MHz/V | tuning, held-vtune runs |
| Start: feedback error at the stepped comparison, vtune off the deck's lock point | +346.9 ps, −63.1 mV | −332.9 ps, +59.6 mV | +363.7 ps, −61.3 mV | step |
| Correction in ten cycles, \|e₀\| − \|e₁₀\| | 183.8 ps | 153.8 ps | 182.5 ps | step |
| Settled error of the stand-in run, mean of the last ten cycles | +5.2 ps | +1.5 ps | +0.3 ps | settle |
| Worst error over the last ten reference cycles | 10.2 ps | 15.4 ps | 5.5 ps | lock |
| Oscillator cycles per reference cycle | 32.0034 | 32.0021 | 32.0014 | lock |
| Supply power with lane loads | 14.03 mW | 11.07 mW | 16.87 mW | lock |
| Reference spur and its second harmonic, from the oscillator's phase | −73.9, −81.4 dBc | −74.9, −78.8 dBc | −78.1, −81.2 dBc | lock |
| The same from vtune's ripple and the deck's Kvco | −70.4, −82.9 dBc | −72.7, −82.7 dBc | −75.0, −83.7 dBc | lock |
| Pump charge per unit of phase error, up and down | 242.5, 269.8 µA | 221.5, 239.3 µA | 268.4, 294.3 µA | pump_pulse |
| Model bandwidth and margin at the lock point | 3.69 MHz, 57.8° | 3.91 MHz, 54.7° | 3.47 MHz, 59.2° | model |
| Model against the step, largest of timing, peaking and mean distance | 5.1% | 9.4% | 3.4% | model and step |
| CPU and wall time of the corner | 1,741 s, 1,743 s (one job) | 1,535 s, 922 s (two jobs) | 1,911 s, 1,185 s (three jobs) | all |

These are design runs of this change (`build/run/loop_h/tt2`, `slow_hot2`, `fast_cold`); the clean-clone
CI of commit fe33922 gave the same figures, with 1,631, 1,826 and 1,685 s of CPU and 17 to 18 minutes of
wall time a corner while the machine was shared with the other benches. The model starts from the deck's measured frequency error in
hertz, over the cycle before the stepped comparison, and each response is taken about its own final offset
(the whole deck's mean over its last three locked cycles). No response crossed zero within the 30 cycles,
so the mean distance between the responses set the figure (note "Comparing the model with the transistor step").

![Phase error of the loop bench's runs at tt, from the clean-clone CI of fe33922](lock_transient.png)

## Oscillator

Runs: `python3 benches/blocks.py --corner CORNER` (run folders `build/run/blocks_h/CORNER`, design runs of
this change, which repeat every figure of the previous runs on the same netlist), band edges over the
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

Runs: the blocks bench (`python3 benches/blocks.py --corner CORNER`, run folders `build/run/blocks_h/CORNER`,
design runs of this change). The model takes the pump's charge per unit of phase error from a run of the
detector and pump into the filter (`pump_pulse`), the filter fitted to an `.ac` run of the filter cell with
the pump, the core's varactors and the monitor on it, and Kvco at both ends of each band's window. The pump's
noise comes from a `.noise` sweep of its output current from 10 kHz to 100 MHz with both sources on at the
lock point; the white floor is fitted over 10 to 100 MHz, and because the sources run all the time and reach
the filter only during the reset pulse, the model passes the floor with the duty d = 0.06 and the excess
above it with d² (note "model: the pump's noise as its sources are steered").

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Pump current DC at `icp` 0, 1, 2, 3 | 227, 298, 369, 439 µA | 199, 262, 324, 385 µA | 260, 342, 422, 502 µA |
| Charge per unit of phase error, up and down | 243.8, 269.1 µA | 221.8, 240.5 µA | 268.2, 291.9 µA |
| Filter as the pump node and vtune see it, fitted to 50 MHz | R1 13.9 kΩ, C1 21.6 pF, C2 0.47 pF, R3 2.3 kΩ, C3 0.61 pF | R1 15.5 kΩ, C1 23.8 pF, C2 0.54 pF, R3 1.9 kΩ, C3 0.49 pF | R1 12.4 kΩ, C1 19.5 pF, C2 0.36 pF, R3 1.7 kΩ, C3 0.68 pF |
| Bandwidth at the smallest and largest Kvco | 3.20 to 4.51 MHz | 3.10 to 4.65 MHz | 3.39 to 4.23 MHz |
| Phase margin | 55.2° to 60.2° | 55.0° to 61.7° | 57.8° to 60.1° |
| Jitter of the 3.2 GHz output, 10 kHz to 100 MHz | 0.280 ps | 0.291 ps | 0.270 ps |
| Closed-loop noise at 1 MHz: total, pump, oscillator | −110.5, −112.1, −121.5 dBc/Hz | −110.7, −112.6, −120.8 dBc/Hz | −110.1, −111.3, −122.0 dBc/Hz |
| In-band noise, worst point (10 kHz): total, pump | −98.7, −99.1 dBc/Hz | −98.6, −98.9 dBc/Hz | −98.9, −99.3 dBc/Hz |
| In-band noise at 100 kHz, total | −102.8 dBc/Hz | −102.7 dBc/Hz | −103.0 dBc/Hz |
| Pump's output current noise, both sources on: 10 kHz, 1 MHz, white floor | 332, 53, 10.1 pA/√Hz | 305, 42, 10.1 pA/√Hz | 355, 67, 10.0 pA/√Hz |
| Hold path at vtune at 1 MHz, and with Kvco | 2.5 nV/√Hz, −127.7 dBc/Hz | 3.4 nV/√Hz, −124.5 dBc/Hz | 2.0 nV/√Hz, −130.0 dBc/Hz |

The transistor rows are the extracted core with schematic pump, filter and bias; the rest is model. The
in-band noise misses the design's allowance of −103 dBc/Hz at every corner (pending `inband_noise`): below
the 265 kHz corner of the pump's gate filters, their 150 kΩ resistors and the flicker of the replica's UP
source set it. The model holds the reset pulse at 300 ps at every corner, while the detector gives 211 to
392 ps; at 392 ps the pump's in-band part would be about 2.3 dB higher.

![Phase noise by source](phase_noise.png)

The reference is assumed to be a 200 MHz source of −150 dBc/Hz at 100 kHz with a −160 dBc/Hz floor, and the
feedback divider and PFD an input-referred −150 dBc/Hz at 200 MHz; neither is simulated. The oscillator's
free-running noise enters the model as its 1 MHz estimate falling 20 dB a decade.

## Pump and static phase error

The pump bench (`python3 benches/pump.py --corner CORNER [--seed N]`, schematic detector, pump, filter and
bias, with the extracted core and the monitor as vtune's load and a 200 MHz feedback of the testbench)
holds C1 at 0.25·vdd, 0.5·vdd and 0.75·vdd in turn and steps the feedback's lag, five reference cycles a lag.
The static phase error is the lag at which the pump puts no net charge into the filter in a reference cycle,
leakage included, positive when the feedback edge is late. The detector starts from its preset state, and an
operating point that ngspice reached by its transient fallback, or with a preset node off its value, fails
the run. The spur is vtune's ripple at 200 MHz (and 400 MHz) with Kvco from the bench's own tuning runs of
band 7 at each point.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Static phase error at 0.25, 0.5, 0.75·vdd, nominal | +7.25, +7.03, +3.62 ps | +7.62, +7.64, +7.81 ps | +6.90, +5.00, +2.18 ps |
| Ten mismatch samples of sign-off, worst of the three points each | −12.15 to +18.38 ps | −12.02 to +28.22 ps | −9.74 to +13.13 ps |
| Ten mismatch samples of the design runs (`--seed 1` to `10`) | −10.18 to +22.65 ps | −14.00 to +27.81 ps | −8.40 to +18.49 ps |
| Reference spur and second harmonic, nominal, worst point | −68.7, −77.2 dBc | −69.0, −78.0 dBc | −69.3, −77.5 dBc |
| The same, worst over sign-off's samples | −66.7, −75.2 dBc | −66.2, −75.3 dBc | −67.7, −75.7 dBc |
| CPU of a run, nominal and mean of the samples | 233, 227 s | 198, 184 s | 175, 175 s |

The nominal figures are design runs of this change (`build/run/pump_h/CORNER`) and equal those of the
clean-clone CI of commit fe33922; sign-off's samples come from that CI. The design runs' seeds (`--seed N`
switches the header's MOS sections to their mismatch sections with that seed) do not reproduce sign-off's
samples, so the two sets differ; every sample of both gave a value. The bench drives ref
and fb with equal 40 ps ramps behind 100 Ω; with the feedback's edge shaped as a tanh, as the earlier lock
run had it, the balance at tt, 0.25·vdd, gives +3.75 ps, which a 160-cycle lock run confirms (+3.74 ps), so a
few picoseconds of the figure depend on the shape of the divider's edge, which only the loop's whole deck
carries (note "pump: static phase error from the charge balance"). The slow_hot samples come within 1.8 ps
of the ±30 ps limit.

## Start-up and control

The logic runs on `clk_ctl`, 100 MHz from the reference, and the host reaches it by APB3, so the registers
need `clk_ctl` and the reference. A start (CTRL enable and start) raises `bias_en`, then `vco_en`, releases
the dividers and searches the band by counting `fb2` for 128 cycles of `clk_ctl` at each of four trial codes
with vtune held at vmid. The first two trials are codes 0 and 15: a healthy core counts them 8.7 to 11.9
apart, and less than 4 apart (or code 15 counting more) ends in `cal_fail` with cause 1, the dead-tank test.
A straight line through the two counts places the last two trials. `hold` then falls, and after 2 µs the
accept window is read. Outside it the band steps once towards the window, at most twice, and the lock
detector takes over; it is held in reset while `hold` is high. With auto relock set, a loss of lock starts the
search again. START written again, or `enable` falling, aborts the search, the counter and the lock detector.
The waits and windows are in `rtl/pll_timing.svh`, and the design note "Control logic" gives the rules.

`hold`, `band`, `vco_en`, the mask and `locked` leave the logic from flip-flops. The `locked` pin comes from
a flip-flop in the `fb2` domain, which a watchdog clears when `clk_ctl` stops; with the reference stopped
the pin falls within 0.22 µs in the logic bench, and the logic reports a loss and relocks when it returns.

| Figure | tt | slow_hot | fast_cold | Run |
|---|---|---|---|---|
| Cold-start lock, worst path (two retries and a return), from the start | 16.90 µs | 17.18 µs | 16.65 µs | model, `build/run/blocks_h/CORNER` with the 15.60 µs path |
| Last fall of `hold` on that path | 15.60 µs | 15.60 µs | 15.60 µs | model, from `rtl/pll_timing.svh` |
| Settling after it, to 10 ps, lock point at a wide-window end | 1.295 µs | 1.575 µs | 1.045 µs | model |
| Lock flag on the committed band map, no retry, from the start | 12.37 µs | | | RTL against the plant, `make logic` |
| Logic bench: failed cases of those run, unknown output bits after reset | 0 of 28, 0 | | | `make logic` |

The logic bench's plant takes its band map from the tt blocks run on the extracted core
(`model/band_map_tt.json`, labelled "blocks run at tt, vco_core extracted"). Every case that can start from
either divider state runs both. With the maps of the slow_hot and fast_cold blocks runs (design runs with
`--map`, outside sign-off) the bench gives 0 of 28 and 1 of 28: on the fast_cold map a part calibrated at
0.781 V at −40 °C leaves the wide window on the way to 105 °C and relocks in another band, because the bands'
span is short of the accept window plus twice the drift (pending `span_drift_rule`).

### Registers

| Address | Register | Fields | Access | Reset | PSLVERR |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 enable, 1 start (self-clearing, reads 0, acts only with enable), 2 manual band, 3 auto relock, 5:4 icp, 6 test hold | read/write | 0x0000_0010 | never |
| 0x04 | STATUS | 0 locked, 1 loss of lock (sticky), 2 cal_done, 3 cal_fail, 5:4 fail cause, 11:8 state, 12 MASK refused (sticky) | read; write 1 clears bits 1 and 12 | 0 | never |
| 0x08 | BAND | 3:0 band in use; a write sets the manual code | read/write | 0 | never |
| 0x0C | MASK | 15:0 pair mask | read/write | 0x0000_00FF | a write without exactly 8 ones; a write in states 1 to 5 unless test hold is set |
| 0x10 | COUNT | 8:0 last window count | read only | 0 | any write |
| 0x14 | ID | 0x6417_0001 | read only | 0x6417_0001 | any write |
| other | | | | 0 | any access |

A refused MASK write keeps the old mask and sets bit 12 of STATUS. `cal_done` clears on every failure. The
fail causes are 1 (no tuning: codes 0 and 15 counted less than 4 apart, or code 15 counted more), 2 (a retry
would step past code 0 or 15) and 3 (the counter saw no `fb2`, or no lock within `T_LOCK_WAIT` after the
search). The states are 0 off, 1 bias, 2 oscillator, 3 dividers, 4 search, 5 manual band, 6 acquiring,
7 locked and 8 failed.

### Bring-up code

`pll_bringup(bus, stored, &status)` in `fw/pll_bringup.c` takes the bus's read, write and wait functions
and the mask and `icp` that production test stored (`icp` −1 when none was stored). It first parks the loop
(CTRL cleared, STATUS polled until the state reads off, at most 10 polls), then writes MASK and START. It
polls STATUS every 100 `clk_ctl` cycles, at most 60 times, and on any failure after the start it clears
CTRL, which parks the loop with the bias, oscillator and dividers off and `hold` high.

| Return | Meaning |
|---|---|
| 0 | Locked; the loss-of-lock flag has been cleared |
| −1 | The ID register does not read 0x64170001 |
| −2 | The stored mask has not exactly 8 pairs, or MASK did not take it |
| −3 | `cal_fail`; `status` holds STATUS with its cause |
| −4 | The loop did not park within 10 polls, or neither lock nor `cal_fail` came within the 60 polls |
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

### At the crossings

`make crossings` runs each block's deck once outside CI at slow_cold (ss, 1.14 V, −40 °C, passives bcs) and
fast_hot (ff, 1.14 V, 105 °C, passives wcs). All twenty decks ran to their end; the blocks miss their budget
in these places (schematic, note "Crossings: each block's deck at slow_cold and fast_hot"), each listed in
`signoff/pending`:

| Block | Corner | Figure | Value | Budget |
|---|---|---|---|---|
| cml2cmos | slow_cold | duty from 0.4 V pp at 3.2 GHz | 94.4%; no edge from 0.3 V pp (49.8% from the divider's 0.84 V pp) | 50 ± 3% |
| div16_tspc | slow_cold | divided output from a 7.2 GHz tank through the lane chain | none (the 5.8 GHz case and 4.0 GHz alone pass) | divides |
| lpf | slow_cold | hold path noise at vtune, 1 MHz | 5.41 nV/√Hz | 4 nV/√Hz |
| vtune_mon | both | static hysteresis | 8.1 to 8.5 mV, 11.1 to 11.4 mV | 10 mV |
| bias | fast_hot | vmid noise at 1 MHz | 23.9 nV/√Hz | 20 nV/√Hz |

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
