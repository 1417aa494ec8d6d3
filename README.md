# gulf-array: 6.4 GHz clock PLL on IHP SG13G2

gulf-array is the clock PLL of a wide stacked-memory PHY on a 1.2 V IHP SG13G2 die. It is an integer-N
charge-pump loop that multiplies a 200 MHz reference by 32 to 6.4 GHz in an LC oscillator, and a CML
divide-by-2 gives the 3.2 GHz I and Q clocks of the lanes. The oscillator's core is an array of 16 unit pairs
of near-minimum sg13_lv nMOS, each switched by a register bit. Near-minimum devices vary widely in flicker and
thermal noise, so at production test a genetic search picks the pairs that are enabled, with measured phase
noise as its fitness, and the chosen mask is stored and loaded at start-up.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (sg13_lv transistors, rppd,
cap_cmim, cparasitic wire loads). The coil is a pi model, because the kit has no inductor model.

```
 ref 200M ─┬─► PFD ─up/dn─► CP ──► LPF ──vtune──┬─► VCO core + coil ──6.4G──► CML /2 ──I,Q──► CML→CMOS ×2 ──► lanes 3.2G
           │    ▲            ▲ hold, vmid        └─► vtune_mon ─ vt_lo, vt_hi ─┐         ▲ band, mask    │ ck_i
           │    └──────── fb 200M ◄── TSPC /16 ◄────────────────────────────────┼─────────┼───────────────┘
           ▼                 └► div2 ─ fb2 100M ─► logic (sequencer, search, lock detect, registers)
        div2 ─ clk_ctl 100M ─────────────────────► logic
 bias (Vt/R with start-up) ─► currents to CP, VCO, CML, buffers, monitor; vmid, vref_lo, vref_hi
```

## Results

The first loop is built: every analog block is first-cut transistors, and the whole deck locks at the three
sign-off corners. The figures below are schematic simulations of the whole transistor deck by the loop bench
(`python3 benches/loop.py --corner CORNER`, which `make main` runs at tt; run folders `build/run/r40_CORNER`),
from preset band, mask and vtune, 40 reference cycles after the first comparison. `signoff run` in a clean
clone, as CI runs it, printed the same figures at every corner and met the rows lock_typical, lock,
lock_count, lock_correction and power.

| Result | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| Worst phase error, last ten reference cycles | 4.3 ps | 6.8 ps | 6.2 ps | 30 ps |
| Oscillator cycles per reference cycle, last ten | 31.9995 | 32.0005 | 31.9981 | 31.99 to 32.01 |
| Starting error removed in the first ten cycles | 35.8 ps | 73.6 ps | 37.5 ps | at least 1 ps |
| Supply power with lane loads | 13.2 mW | 10.3 mW | 15.8 mW | 36 mW at tt |
| Starting phase error (feedback early) | 58.9 ps | 87.8 ps | 69.7 ps | |

![Phase error of the three runs](doc/lock_transient.png)

The oscillator's mask range is `K_MIN` = 14 to `K_MAX` = 16 pairs, set by the peak device voltages at
fast_cold (1.39 V at most, schematic, `benches/vco_core_peaks.sp`); the start-up loop gain with 14 pairs at
slow_hot is 1.85 (schematic, `benches/vco_core_start.sp`), short of the planned 2.5. The datasheet (`doc/datasheet.md`) has each
block's own figures. Band coverage, phase noise, jitter, bandwidth, phase margin, spur, static phase error,
cold-start lock and the model's agreement are not measured yet.

The list of what is not met or not built yet is `signoff/pending`; CI prints it after every run.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | `cells/bias.sp` | Vgs/R current reference with start-up; 20 µA to each block, vmid, vref_lo, vref_hi |
| pfd | `cells/pfd.sp` | Dead-zone-free phase-frequency detector |
| cp | `cells/cp.sp` | 300 µA charge pump with replica and dump-node op-amps, hold to vmid |
| lpf | `cells/lpf.sp` | Third-order passive filter, 18 kΩ and 12 pF |
| vco_core | `cells/vco_core.sp` | 16 drain-switched unit pairs, 4-bit MIM bank, DC-blocked MOS varactors, pMOS tail at the centre tap |
| coil | `cells/coil.sp` | Pi model of the 1.8 nH centre-tapped coil, Q set by the corner's `coilq` |
| div2_cml | `cells/div2_cml.sp` | CML divide-by-2 to the 3.2 GHz I and Q pairs |
| cml2cmos | `cells/cml2cmos.sp` | CML-to-CMOS lane clock buffer (two instances) |
| div16_tspc | `cells/div16_tspc.sp` | TSPC divide-by-16 of the I clock to the 200 MHz feedback |
| div2_clk | `cells/div2_clk.sp` | TSPC divide-by-2 for the logic's clock and the counted clock |
| vtune_mon | `cells/vtune_mon.sp` | Window comparator on vtune at 0.3 and 0.9 V |

`benches/pll_top.sp` wires the blocks together. The benches include it, and the sign-off tool supplies the
leaf cells.

## Running it

The project needs the `signoff` command, which is installed on the design machines and in CI. It judges every
row of the specification from the benches in `signoff/pll.toml`. Only a last line `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine these two commands do all the set-up:

```
make main        # installs the Python packages, runs the closed loop at tt, prints the results table
bash .ci/run     # installs what CI uses and runs the tests: the measurement tests, then signoff run
```

`make test` is the test command that CI runs. Other targets:

| Target | What it runs |
|---|---|
| `make loop CORNER=slow_hot` | The closed loop at another corner |
| `make osc-check` | Peak device voltages of the oscillator at fast_cold, start-up with `K_MIN` pairs at slow_hot |
| `make cost-slow-hot` | 20 ns of the whole deck at slow_hot, with its time points and CPU time |
| `make blocks CORNER=tt` | Each block's own design bench |

Design runs outside sign-off use `benches/run_deck.sh DECK CORNER`, which writes the corner's model header from
`signoff/pll.limits.toml` into the run folder.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file, as a SPICE subcircuit |
| `benches/` | Block design benches, the loop wiring, the loop bench and its measurements, behavioural stand-ins for bring-up |
| `tests/` | Tests of the measurement code (`cases/` our inputs, `fixtures/` outside files) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes |
