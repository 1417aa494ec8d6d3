# gulf-array: 6.4 GHz clock PLL on IHP SG13G2

gulf-array is the clock PLL of a wide stacked-memory PHY on a 1.2 V IHP SG13G2 die. It is an integer-N
charge-pump loop that multiplies a 200 MHz reference by 32 to 6.4 GHz in an LC oscillator, and a CML
divide-by-2 gives the 3.2 GHz I and Q clocks of the lanes. The oscillator's core is an array of 16 unit pairs
of near-minimum sg13_lv nMOS, each switched by a register bit, of which a mask enables exactly `K_SEL` = 10.
Near-minimum devices vary widely in flicker and thermal noise, so at production test a genetic search picks
the mask, with measured phase noise as its fitness, and the chosen mask is stored and loaded at start-up.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (sg13_lv transistors, rppd,
cap_cmim, cparasitic wire loads). The oscillator core is also drawn: `layout/vco_core.tcl` places the kit's
device generators in Magic, and every bench simulates the core as extracted from that layout (capacitance
only), while the other blocks stay schematics with estimated wire loads. The coil is a pi model outside the
drawn cell, because the kit has no inductor model. The
phase-domain model in `model/` (NumPy and SciPy) gives the loop's bandwidth, margin, noise by source and
jitter from parameters that the benches measure on the transistors at each corner.

```
 ref 200M ─┬─► PFD ─up/dn─► CP ──► LPF ──vtune──┬─► VCO core + coil ──6.4G──► CML /2 ──I,Q──► CML→CMOS ×2 ──► lanes 3.2G
           │    ▲            ▲ hold, vmid        └─► vtune_mon ─ vt_*, va_* ───┐         ▲ band, mask    │ ck_i
           │    └──────── fb 200M ◄── TSPC /16 ◄────────────────────────────────┼─────────┼───────────────┘
           ▼                 └► div2 ─ fb2 100M ─► logic (sequencer, search, lock detect, registers) ◄─ APB
        div2 ─ clk_ctl 100M ─────────────────────► logic
 bias (Vt/R with start-up) ─► currents to CP (icp trim), VCO, CML, buffers, monitor; vmid and windows from vdd
```

The control logic in `rtl/` (SystemVerilog, on the 100 MHz `clk_ctl`) starts the bias, oscillator and
dividers, searches the band by counting the divided feedback against `clk_ctl`, checks the lock point
against the monitor's accept window and steps the band where needed, detects lock and its loss, and holds
the APB3 registers with the band code and the pair mask. The C bring-up code in `fw/` loads the stored mask
and starts and supervises the search. The logic bench runs both in Icarus under cocotb against a
phase-domain plant of the loop. The analog benches hold the codes that the logic sets as static levels.

## Results

The blocks were judged at tt, slow_hot and fast_cold on the oscillator core as extracted from its layout (the
array alone carries the oscillator, ten pairs enabled, a compact mirrored layout). The figures below are the
clean-clone CI of commit 3dabf7e unless a row names another run. Each is marked extracted (transistors, with
the core extracted and the other blocks schematic), estimate (phase noise from the ISF and `.noise`) or model
(the phase-domain model fed with what the same bench measured on the transistors at that corner).

| Row | tt | slow_hot | fast_cold | Limit | Kind |
|---|---|---|---|---|---|
| Bands of the drawn core, band 0 at 0.9 V less 6.55 GHz and 6.25 GHz less band 15 at 0.3 V, smaller | 271.4 MHz | 306.3 MHz | 244.8 MHz | at least 0 | extracted, clean-clone CI of 3dabf7e |
| The same with the MIM at its other end (fast_cold with cap wcs, slow_hot with cap bcs) | | 70.5 MHz | 173.2 MHz | at least 0 | extracted, clean-clone CI of 3dabf7e |
| Drift of the band nearest 6.4 GHz from −40 to 105 °C (coil Q 12 to 10), worst of vtune 0.3, 0.6, 0.9 V | 9.8 MHz | 43.6 MHz (41.6 with cap bcs) | 54.8 MHz (55.2 with cap wcs) | at most 20 MHz | extracted, clean-clone CI of 3dabf7e, not met |
| Pushing of that band by the supply, 20 mV either way, codes and vmid moving with it | 519 MHz/V | 593 MHz/V (573 with cap bcs) | 379 MHz/V (395 with cap wcs) | at most 100 MHz/V | extracted, clean-clone CI of 3dabf7e, not met |
| Bands, lowest and highest frequency, 10 pairs | 5.979 to 6.895 GHz | 5.941 to 6.972 GHz | 6.007 to 6.807 GHz | 6.25 to 6.55 GHz covered | extracted, clean-clone CI of 3dabf7e |
| Smallest overlap of neighbours | 137% of a step | 107% | 172% | at least 30% | extracted, clean-clone CI of 3dabf7e |
| Oscillator phase noise at 1 MHz, worse of two lock points | −110.9 dBc/Hz | −108.9 dBc/Hz | −112.5 dBc/Hz | at most −106 | estimate, extracted, clean-clone CI of 3dabf7e; the gate rail's frequency gain is not in the estimate and adds −122.7, −121.9 and −123.1 dBc/Hz by calculation (design run `build/run/i32m`) |
| Jitter at 3.2 GHz, 10 kHz to 100 MHz | 0.244 ps | 0.260 ps | 0.230 ps | at most 1.5 ps | model, clean-clone CI of 3dabf7e |
| Bandwidth (open-loop unity-gain frequency), both Kvco ends of every band that holds 6.4 GHz | 3.30 to 4.29 MHz | 3.09 to 4.31 MHz | 3.15 to 4.04 MHz | 3 to 7 MHz | model, clean-clone CI of 3dabf7e |
| Phase margin, same points | 55.5° to 59.7° | 55.7° to 61.4° | 58.3° to 60.9° | at least 50° | model, clean-clone CI of 3dabf7e |
| Bandwidth (open-loop unity-gain frequency) and margin at the other temperature end (slow_hot at −40 °C, fast_cold at 105 °C) | | no figure: the filter fit misses its 2% check (2.06%) | 2.82 to 3.61 MHz, 60.1° to 61.9° | 3 to 7 MHz, at least 50° | model, clean-clone CI of 3dabf7e, not met |
| Reference spur, worst of three lock points | −68.9 dBc | −68.7 dBc | −69.9 dBc | at most −42 dBc | extracted, clean-clone CI of 3dabf7e |
| Static phase error by charge balance, `fb` from the divider's own buffer, nominal, worst of three lock points | +5.88 ps | +3.75 ps | +8.98 ps | within ±30 ps | extracted, clean-clone CI of 3dabf7e |
| Static phase error under mismatch, worst of three lock points, sign-off's ten samples | −7.48 to +12.77 ps | −11.17 to +13.10 ps | +3.14 to +16.15 ps | within ±30 ps | extracted, clean-clone CI of 3dabf7e |
| Static phase error under mismatch at 0.5·vdd, sign-off's 45 samples (`static_phase_long_draw`) | | −12.24 to +13.32 ps, mean +1.73, 6.84 ps one sigma | | within ±30 ps | extracted, clean-clone CI of 3dabf7e |
| Phase error over the last ten reference cycles | 17.4 ps | 15.6 ps | 9.6 ps | at most 30 ps | extracted, clean-clone CI of 3dabf7e |
| Oscillator cycles per reference cycle | 31.9915 | 31.9939 | 32.0022 | 31.99 to 32.01 | extracted, clean-clone CI of 3dabf7e |
| Starting error removed in ten cycles, \|e₀\| − \|e₁₀\| | 168.7 ps | 152.6 ps | 184.3 ps | at least 1 ps | extracted, clean-clone CI of 3dabf7e |
| Supply power with lane loads | 16.12 mW | 12.79 mW | 19.40 mW | at most 36 mW at tt | extracted, clean-clone CI of 3dabf7e |
| Model against the transistor step | 8.0% | 7.9% | 5.1% | at most 20% | model and extracted, clean-clone CI of 3dabf7e |
| Cold-start lock with band search, worst path | 17.01 µs | 17.31 µs | 16.74 µs | at most 20 µs | model; at slow and cold (ss, 1.14 V, −40 °C) the search fails (`cal_fail`, no lock), because the feedback chain does not divide band 0 there |
| Logic bench: failed cases, of cases run | 1 of 30 (clean-clone CI of 3dabf7e) | | | 0 failed, at least 6 run | RTL against the plant, not met |
| Output bits unknown after reset | 0 | | | 0 | RTL in Icarus |
| Selection gain of the mask search, median of ten mismatch seeds (stretch) | no figure: seed 9's pre-run runs 14.0 MHz from seed 1, beyond the bench's 11.2 MHz band margin | | | at least 2 dB | estimate, extracted, clean-clone CI of 3dabf7e, not met |
| Stock flow of the logic: router violations, worst setup and hold slack with a 5% derate | 0, +0.590 ns, +0.091 ns | | | 0, at least 0, at least 0 | flow, slow and fast cell corners |

The first four rows are the drawn core's own (`signoff/vco_core.toml`, bench `core`, in the same CI); the core also passes the kit's DRC and matches its schematic in LVS. The blocks rows are `make
blocks`, the pump rows `make pump` and `benches/pump.py --seed N`, the loop rows `make loop`, the logic rows
`make logic`. The cold start is the worst path of the logic's search (codes 0 and 15 counted first, two trials
placed from them, two retries and a return), counted from `rtl/pll_timing.svh`, plus the model's settling from
vmid to a lock point at either end of the wide window (note "Cold-start lock time"). The model's in-band noise
misses the design's own allowance of −103 dBc/Hz (its highest below the bandwidth is −102.1 to −102.7 dBc/Hz,
pending `inband_noise`),
while the jitter row holds with a wide margin. The logic bench's one failure is its manual-band case, which
writes band 6, and band 6 now holds 6.4 GHz only 2 mV inside the wide window at tt (pending
`pll:spec:logic_bench`). Its drift cases pass with the tt drift of 9.8 MHz, while the core drifts 42 to 55 MHz
at the other corners (pending `core_drift`, `span_drift_rule`). At ff, 1.26 V and 105 °C with
passives wcs and coil Q 10 the bands cover with 250.2 MHz to spare, band 0 at 6.800 GHz at 0.9 V (`make core
CORNER=fast_hot_high`, design run of 22cafec, extracted).

![Phase error of the loop bench's runs](doc/lock_transient.png)

The oscillator core runs exactly `K_SEL` = 10 pairs, and nothing else in it is cross-coupled. With the bias
cell's own current its start-up loop gain at slow_hot, vtune at vmid, is 2.53 in band 15 and up to 3.27 in
band 0, and its largest device peak at fast_cold over every code and vtune is 1.409 V (`make osc-check` of
3dabf7e on the extracted core). The selected pairs are the largest source of its noise at every corner
and carry 46.0% of it at tt. The datasheet (`doc/datasheet.md`) has each block's own figures and the runs behind them.

The list of what is not met or not built yet is `signoff/pending`; CI prints it after every run.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | `cells/bias.sp` | Vgs/R and PTAT current reference with start-up; 20 µA to each block, `icp[1:0]` trim of the pump's current, vmid and both vtune windows as ratios of vdd |
| pfd | `cells/pfd.sp` | Dead-zone-free phase-frequency detector |
| cp | `cells/cp.sp` | 300 µA charge pump with a four-finger replica op-amp and a class-AB dump buffer, hold to vmid |
| lpf | `cells/lpf.sp` | Third-order passive filter (15.3 kΩ, 21.6 pF, 0.5 pF C2 at the pump node) with the hold switch that ties vtune to a filtered vmid |
| vco_core | `cells/vco_core.sp` | 16 drain-switched unit pairs of 5.4/0.13 µm, which alone carry the oscillator, 4-bit MIM bank, three staggered pMOS varactor slices, pMOS tail at the centre tap |
| coil | `cells/coil.sp` | Pi model of the 1.53 nH centre-tapped coil, Q set by the corner's `coilq` |
| div2_cml | `cells/div2_cml.sp` | CML divide-by-2 to the 3.2 GHz I and Q pairs |
| cml2cmos | `cells/cml2cmos.sp` | CML-to-CMOS lane clock buffer (two instances) |
| div16_tspc | `cells/div16_tspc.sp` | TSPC divide-by-16 of the I clock to the 200 MHz feedback |
| div2_clk | `cells/div2_clk.sp` | TSPC divide-by-2 for the logic's clock and the counted clock |
| vtune_mon | `cells/vtune_mon.sp` | Four comparators on vtune: the loss-of-lock window and the start-up accept window |

`benches/pll_top.sp` wires the blocks together for the loop bench; the sign-off tool supplies the leaf cells.

## Prerequisites

- ngspice 45 with OSDI, and the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (its compiled PSP models in
  `libs.tech/ngspice/osdi`).
- Python 3.11 or later with its `venv` module. `make setup` installs NumPy, SciPy, pytest, matplotlib and cocotb at the
  versions of `requirements.txt` into `build/venv`, which the Makefile puts first on PATH.
- Icarus Verilog (13 on the design machines) and gcc, for the logic bench.
- Magic and netgen with the kit's set-up, and KLayout's Python module in the interpreter that `$PYTHON_EXE`
  names, for the drawn core.
- OpenROAD-flow-scripts with the ihp-sg13g2 platform at `$FLOW_HOME`, for the logic's stock flow.
- The `signoff` command, which judges every row of the specification from the benches in
  `signoff/pll.toml` and the drawn core in `signoff/vco_core.toml`. It is a tool this project needs and is installed on the design machines and in CI.
  Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on
  the pending list.

## Running it

On a fresh machine these two commands do all the set-up:

```
make main        # installs the Python packages, draws and extracts the core, runs the closed loop at tt, prints the results table
bash .ci/run     # installs what CI uses and runs the tests: the measurement and model tests, then signoff run
```

`make main` takes about 30 minutes of CPU (the loop bench at tt: tuning runs, two held-vtune runs of the
whole deck, a 30-cycle step, a settling run, ten locked cycles and the model comparison, with at most three
ngspice processes at once, about 20 minutes of wall time). `bash .ci/run` makes a virtual environment with
the pinned packages of `requirements.txt` in `build/venv`, draws and extracts the core, runs the tests, and
then every bench at every corner and sample on all cores, with the drawn core's own sign-off beside it.

The clean-clone CI of commit 3dabf7e, with the benches of 36846f8, took 86 minutes 37 seconds on 8 cores and
ended `SIGNOFF OPEN` with exit 0: the specification's rows 3,605 s and the faults 1,518 s; its pump runs took
8,784 s of CPU, `pump_mid` 2,933 s, the loop 5,197 s and `select` 106 s. The figures below are those of the
clean-clone CI of commit 36846f8, which took 103 minutes 17 seconds and ended `SIGNOFF OPEN` with
exit 0: set-up, layout, extraction and tests 1.5 minutes, the specification's rows 4,202 s and the faults
1,910 s, with the drawn core's sign-off beside them. Every bench is bound by CPU. Besides `flow` and `logic`,
the rows' runs took about 29,300 s of CPU:

| Bench | Runs | CPU |
|---|---|---|
| `pump` | 33 | 10,523 s |
| `blocks` | 7 | 9,645 s |
| `loop` | 3 | 5,658 s, two processes a run, 29 to 31 minutes of wall time each |
| `pump_mid` (the 45-sample draw at slow_hot, `static_phase_long_draw`, one lock point) | 45 | 3,217 s |
| `flow` and `logic` | 2 | about 16 minutes of wall time |
| `select` | 1 | 148 s; it stops at seed 9's pre-run |

Sign-off starts the runs in the order of the locked rows. The blocks runs at the corners and the 33 pump
runs start first. The crossing rows' blocks runs and the loop's three runs start 35 to 40 minutes in, and
the loop's runs set the rows' end. The faults follow the rows, each fault's corners two at a time. The
replica fault's pump runs, 15 to 17 minutes each, set their end (note "CI: the clean-clone run went past
its two hours").

`make test` is the test command that CI runs. Other targets, each at `CORNER=tt` unless given:

| Target | What it runs | Run folder |
|---|---|---|
| `make gds` | The core's layout from `layout/vco_core.tcl`, with the rppd marker added | `build/gds` |
| `make extracted` | Magic's extraction of the core through sign-off, and the netlist every bench simulates, with each device's fingers joined and the resistor bodies' capacitance at their segments' ends | `build/extracted` |
| `make merge-shift` | Band 0 and band 15 at tt and fast_cold on Magic's netlist with its fingers joined and on the merged one | `build/run/merge` |
| `make loop CORNER=slow_hot` | The loop bench at another corner (any corner of the limits files, or `slow_cold` and `fast_hot`) | `build/run/loop/CORNER` |
| `make blocks` | The blocks bench: bands, oscillator noise, pump, filter and the model's loop figures | `build/run/blocks/CORNER` |
| `make pump` | The pump bench, nominal: static phase error by charge balance and the spur at 0.25, 0.5 and 0.75 of vdd (`python3 benches/pump.py --corner C --seed N` for a mismatch sample) | `build/run/pump/CORNER` |
| `make logic` | The logic bench: the RTL and the C bring-up in Icarus against the plant (`python3 benches/logic.py --cases search` for the band search's nine cases alone) | `build/run/logic` |
| `make select` | The mask search of production test under ten mismatch seeds, with its transistor checks | `build/run/select` |
| `make flow` | The logic through the stock OpenROAD flow at its slow and fast corners, its figures, and `doc/flow_layout.png` | `build/flow` |
| `make firmware` | The bring-up code as a shared library | `build/fw` |
| `make band-map` | The logic bench's band map `model/band_map_tt.json` from the tt blocks run's log | |
| `make plots` | `doc/tuning_curves.png` and `doc/phase_noise.png` from the three blocks runs, `doc/lock_transient.png` from the tt loop run, `doc/layout.png` from the core's GDS | |
| `make osc-check` | On the extracted core: device peaks at fast_cold over every code and vtune, start-up loop gain at slow_hot in every band with vtune at vmid | `build/run/osc/` |
| `make core` | The core bench at one corner: band cover, the drift of the band nearest 6.4 GHz from −40 to 105 °C and its pushing by the supply (`CORNER=fast_hot_high` for ff, 1.26 V, 105 °C with passives wcs) | `build/run/core/CORNER`, log `build/run/core-CORNER.log` |
| `make core-drift` | The logic bench's drift and pushing `model/core_drift.json` from the tt core run's log | |
| `make drift` | Drift of band 8 from −40 to 105 °C at 1.2 V and a fixed coil Q, on the extracted core | `build/run/drift/` |
| `make decks` | Each block's own design deck | `build/run/DECK/CORNER` |
| `make -j2 crossings` | Each block's own deck at slow_cold and fast_hot, outside CI (`CROSSINGS=tt` for tt) | `build/run/crossings/CORNER/BLOCK` |
| `make cost-slow-hot` | 20 ns of the whole deck at slow_hot, with its time points and CPU time | `build/run/loop_cost/slow_hot` |

Sign-off runs its benches in `build/signoff/pll/spec/BENCH/CORNER` (and `CORNER_sample_N` for mismatch), and
the drawn core's DRC, LVS, extraction and `core` bench in `build/signoff/vco_core`. Design runs of every bench
take the core from `build/extracted/vco_core_sim.spice`, so `make extracted` comes first.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file, as a SPICE subcircuit |
| `benches/` | Block design decks, the loop wiring, and the sign-off benches `blocks.py`, `pump.py`, `loop.py` and `logic.py` (cases in `logic_tb.py`) with their measurements |
| `model/` | The phase-domain model, the cold start, and the logic bench's plant and band map |
| `rtl/` | The control logic, with its timing in `pll_timing.svh` |
| `fw/` | The C bring-up code, the register map header and the code's ctypes view for the logic bench and the tests |
| `tests/` | Tests of the measurements and the model (`cases/` our inputs, `faults/` the deliberate test bugs) |
| `layout/` | The core's Magic script and the two steps after it (the rppd marker, the joined fingers) |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes and plots with their generators |
| `requirements.txt` | The Python packages of the model, the benches and the tests, each at a pinned version |
