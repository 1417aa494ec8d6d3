#!/usr/bin/env python3
"""Block bench: bands, oscillator noise, pump current, filter and hold path, and the loop figures of the model."""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import core  # noqa: E402
import loop as loop_bench  # noqa: E402
import measure  # noqa: E402
import osc_noise  # noqa: E402
import sim  # noqa: E402
from model import (Filter, Loop, NotSettled, fit_measured, read_timing, sequence, settling,  # noqa: E402
                   steered_density)

F_TARGET = 6.4e9
F_REF = 200e6
TUNE_STOP = 4.5e-9              # per tuning run: start-up from a preset swing, then 16 cycles counted
TUNE_COUNT_FROM = 2e-9
MAX_STEP = "3p"                 # 52 steps a cycle at 6.4 GHz
WINDOW = (0.25, 0.75)           # vtune window as shares of vdd, where the monitor flags loss of lock
CURVE = np.linspace(0.25, 0.75, 13)  # vtune points of the bands that hold 6.4 GHz, about 50 mV apart
ICP_CODES = range(4)
ICP_DEFAULT = 1
MISMATCH_SEED = 7
MISMATCH_MASKS = 4
PN_OFFSET = 1e6
PUMP_SWEEP = (1e4, 1e8, 20)     # the pump's .noise over the jitter band, points a decade
FLOOR_DECADE = (1e7, 1e8)       # where the sources' channel noise sets the white floor
INBAND_ALLOWANCE_DBC = -103.0
FIT_TOP = 5e7                   # ten times the bandwidth; R3's switch and the varactors' loss add nodes above it
# Input-referred noise of the feedback divider and PFD at 200 MHz; an allowance, not a simulation.
DIVIDER_PFD_DBC = -150.0
PROCESSES = 3                   # ngspice processes at once; the CI runs 6 to 9 benches side by side on 8 cores


class BenchError(Exception):
    pass


def log(text):
    print(f"# {text}", flush=True)


def code_lines(levels):
    lines = []
    for name, value in levels.items():
        lines += [f"v{name} {name}s 0 dc {value}", f"r{name} {name}s {name} 1k"]
    return lines


def bias_line(name="xbias"):
    return f"{name} vdd 0 en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi bias"


def icp_levels(code, vdd):
    return {"icp0": vdd * (code & 1), "icp1": vdd * ((code >> 1) & 1)}


def mask_levels(mask, vdd):
    return {f"m{k}": vdd * ((mask >> k) & 1) for k in range(16)}


def band_levels(band, vdd):
    return {f"b{k}": vdd * ((band >> k) & 1) for k in range(4)}


# ---- NGSPICE ----

# ---- BANDS ----

def tuning_deck(inp, header, runs, mask, stop=TUNE_STOP):
    """One ngspice process for many tuning runs: codes and vtune change by alter between transients."""
    vdd = inp.vdd
    levels = {"en": vdd, "vco_en": vdd, **icp_levels(ICP_DEFAULT, vdd), **band_levels(0, vdd), **mask_levels(mask, vdd)}
    lines = [
        "* oscillator tuning runs: core, coil, divider load and bias cell",
        f".include {header}",
        f".include {inp.netlist}",
        f"vdd vdd 0 dc {vdd}",
        "vtune vtune 0 dc 0.6",
        *code_lines(levels),
        bias_line(),
        "xvco vdd 0 tank_p tank_n ct vtune b0 b1 b2 b3 " + " ".join(f"m{k}" for k in range(16)) + " vco_en ib_vco vco_core",
        "xcoil vdd 0 tank_p tank_n ct coil",
        "xdiv vdd 0 tank_p tank_n ib_cml ip in qp qn div2_cml",
        "* lane buffer inputs, and the pins of the blocks left out",
        "xwip ip 0 cparasitic c=18f", "xwin in 0 cparasitic c=18f",
        "xwqp qp 0 cparasitic c=18f", "xwqn qn 0 cparasitic c=18f",
        "xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=1u",
        "xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdmon ib_mon ib_mon 0 0 sg13_lv_nmos w=2u l=0.5u",
        f".ic v(tank_p)={vdd / 2 + 0.1:.3f} v(tank_n)={vdd / 2 - 0.1:.3f}",
        ".option method=trap",
        ".control",
        "save v(tank_p) v(tank_n)",
    ]
    for tag, band, vtune in runs:
        for name, value in band_levels(band, vdd).items():
            lines.append(f"alter v{name} dc = {value}")
        lines += [f"alter vtune dc = {vtune:.5f}",
                  f"tran 1p {stop:.2e} 0 {MAX_STEP}",
                  f"wrdata tune_{tag}.txt v(tank_p) v(tank_n)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tuning_process(inp, runs, mask, name, header=None, stop=TUNE_STOP, count_from=TUNE_COUNT_FROM):
    """Frequency, amplitude and tank peak of each run (tag, band, vtune) in one process, and its CPU time."""
    text, cpu = sim.ngspice(tuning_deck(inp, header or inp.header, runs, mask, stop), name, inp.run_dir,
                        [f"tune_{tag}.txt" for tag, _, _ in runs])
    results = []
    for tag, band, vtune in runs:
        t, waves = measure.read_wrdata(inp.run_dir / f"tune_{tag}.txt", ["p", "n"])
        keep = t >= count_from
        diff = waves["p"][keep] - waves["n"][keep]
        edges = measure.crossings(t[keep], diff, 0.0, "rise")
        if edges.size < 10:
            raise BenchError(f"the oscillator did not run at band {band}, vtune {vtune:.3f} V")
        results.append({"band": band, "vtune": vtune, "f": (edges.size - 1) / (edges[-1] - edges[0]), "edges": edges,
                        "amp": (diff.max() - diff.min()) / 2,
                        "peak": max(waves["p"][keep].max(), waves["n"][keep].max())})
    return results, cpu


def tagged(runs, name):
    return [(f"{name}_{k}", band, vtune) for k, (band, vtune) in enumerate(runs)]


def tuning_note(name, runs, cpu, kind, split=False):
    bands = sorted({band for _, band, _ in runs})
    which = ""
    if split:
        which = f" of band {bands[0]}" if len(bands) == 1 else f" of bands {bands[0]} to {bands[-1]}"
    return f"run {name}: {len(runs)} tuning runs{which} in one process, CPU {cpu:.0f} s ({kind})"


def tuning(inp, runs, mask, name, header=None):
    """Frequency, amplitude and tank peak of each run (band, vtune), all in one process."""
    runs = tagged(runs, name)
    results, cpu = tuning_process(inp, runs, mask, name, header)
    log(tuning_note(name, runs, cpu, sim.kind(inp.netlist)))
    return results


def run_groups(runs, parts):
    """Runs (tag, band, vtune) in up to parts groups of neighbouring runs, even in size."""
    return [[runs[k] for k in group] for group in np.array_split(np.arange(len(runs)), min(parts, len(runs)))]


def start_tuning(pool, inp, runs, mask, name, parts=1, header=None):
    """Submits the runs (band, vtune) as processes of neighbouring runs, named name0, name1, ... once split.

    Every run keeps the tag it has in one process, so its output file does not depend on the split."""
    groups = run_groups(tagged(runs, name), parts)
    names = [name] if len(groups) == 1 else [f"{name}{k}" for k in range(len(groups))]
    return [(process, group, pool.submit(tuning_process, inp, group, mask, process, header))
            for process, group in zip(names, groups)]


def finish_tuning(started, kind):
    """Results of the runs in band order, and a log line for each process."""
    results = []
    for name, runs, future in started:
        found, cpu = future.result()
        log(tuning_note(name, runs, cpu, kind, split=len(started) > 1))
        results += found
    return results


def band_edges(pool, inp, mask):
    lo, hi = (share * inp.vdd for share in WINDOW)
    runs = [(band, v) for band in range(16) for v in (lo, hi)]
    table = {}
    for result in finish_tuning(start_tuning(pool, inp, runs, mask, "bands", PROCESSES), sim.kind(inp.netlist)):
        table.setdefault(result["band"], {})[result["vtune"]] = result["f"]
    return {band: (edges[lo], edges[hi]) for band, edges in table.items()}


def coverage(edges):
    """fmin, fmax and the smallest overlap of neighbours across 6.25 to 6.55 GHz, as a share of the step.

    edges[band] = (f at the window's low end, f at its high end). A higher code lowers the frequency."""
    bands = sorted(edges)
    if bands != list(range(16)):
        raise BenchError(f"band table holds codes {bands}, not 0 to 15")
    for band in bands:
        low, high = edges[band]
        if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
            raise BenchError(f"band {band} does not tune upwards with vtune ({low:.4e} to {high:.4e} Hz)")
    fmin = min(low for low, _ in edges.values())
    fmax = max(high for _, high in edges.values())
    overlaps = []
    for band in bands[:-1]:
        upper, lower = edges[band], edges[band + 1]
        # neighbours whose joined range touches the covered span
        if lower[0] > 6.55e9 or upper[1] < 6.25e9:
            continue
        step = (upper[0] + upper[1]) / 2 - (lower[0] + lower[1]) / 2
        if step <= 0:
            raise BenchError(f"band {band + 1} is not below band {band}")
        overlaps.append((100 * (lower[1] - upper[0]) / step, band))
    if not overlaps:
        raise BenchError("no pair of neighbouring bands reaches 6.25 to 6.55 GHz")
    return fmin, fmax, min(overlaps)


def curves(pool, inp, edges, mask):
    """f against vtune over the window for every band whose range holds 6.4 GHz."""
    holding = [band for band, (low, high) in edges.items() if low <= F_TARGET <= high]
    if not holding:
        raise BenchError("no band holds 6.4 GHz within the window")
    runs = [(band, share * inp.vdd) for band in holding for share in CURVE]
    table = {}
    for result in finish_tuning(start_tuning(pool, inp, runs, mask, "curves", PROCESSES), sim.kind(inp.netlist)):
        table.setdefault(result["band"], []).append((result["vtune"], result["f"], result["amp"], result["peak"]))
    return {band: np.array(sorted(points)) for band, points in table.items()}


def kvco_range(points):
    """Smallest and largest slope (Hz/V) of a tuning curve, the lock voltage of 6.4 GHz and the slope there.

    Slopes are secants between neighbouring points, so a flat end of the varactor's curve shows in full."""
    volts, freqs = points[:, 0], points[:, 1]
    if volts.size < 3 or np.any(np.diff(volts) <= 0) or not np.all(np.isfinite(freqs)):
        raise BenchError("a tuning curve needs three or more points in rising vtune")
    slopes = np.diff(freqs) / np.diff(volts)
    if np.any(slopes <= 0):
        raise BenchError("a tuning curve falls with vtune")
    if not freqs[0] <= F_TARGET <= freqs[-1]:
        return float(slopes.min()), float(slopes.max()), float("nan"), float("nan")
    lock = float(np.interp(F_TARGET, freqs, volts))
    segment = min(int(np.searchsorted(volts, lock)) - 1, slopes.size - 1)
    return float(slopes.min()), float(slopes.max()), lock, float(slopes[max(segment, 0)])


# ---- PUMP CURRENT AND NOISE ----

def pump_lines(inp, title, levels, vout):
    return [
        f"* {title}",
        f".include {inp.header}",
        f".include {inp.netlist}",
        f"vdd vdd 0 dc {inp.vdd}",
        *code_lines(levels),
        bias_line(),
        "xcp vdd 0 up upb dn dnb ib_cp hold vmid out cp",
        f"vout outs 0 dc {vout:.4f} ac 1",
        "rsense out outs 1 noisy=0",
        "xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=1u",
        "xdmon ib_mon ib_mon 0 0 sg13_lv_nmos w=2u l=0.5u",
    ]


def pump_deck(inp):
    vdd = inp.vdd
    levels = {"en": vdd, "hold": 0, "up": 0, "upb": vdd, "dn": 0, "dnb": vdd, **icp_levels(ICP_DEFAULT, vdd)}
    lines = pump_lines(inp, "pump current at each trim code", levels, vdd / 2) + [".control"]
    for code in ICP_CODES:
        for name, value in icp_levels(code, vdd).items():
            lines.append(f"alter v{name} dc = {value}")
        for side, on in (("up", {"up": vdd, "upb": 0, "dn": 0, "dnb": vdd}),
                         ("dn", {"up": 0, "upb": vdd, "dn": vdd, "dnb": 0}),
                         ("off", {"up": 0, "upb": vdd, "dn": 0, "dnb": vdd})):
            lines += [f"alter v{name} dc = {value}" for name, value in on.items()]
            lines += ["op", "let current = i(vout) * 1e6", f'echo "icp_{side}_ua_{code} = $&current"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump(inp):
    text, cpu = sim.ngspice(pump_deck(inp), "pump_dc", inp.run_dir)
    currents = {}
    for code in ICP_CODES:
        off = sim.echoed(text, f"icp_off_ua_{code}")
        # a sourcing pump pushes current into vout's positive node
        currents[code] = (sim.echoed(text, f"icp_up_ua_{code}") - off, off - sim.echoed(text, f"icp_dn_ua_{code}"))
    return currents, cpu


def pump_noise_deck(inp, vlock):
    vdd = inp.vdd
    levels = {"en": vdd, "hold": 0, "up": vdd, "upb": 0, "dn": vdd, "dnb": 0, **icp_levels(ICP_DEFAULT, vdd)}
    start, stop, points = PUMP_SWEEP
    # KLU gives wrong .noise results, so the deck asks for the default solver whatever the header says.
    lines = pump_lines(inp, "pump noise with both sources steered to out, at the lock point", levels, vlock) + [
        ".option sparse",
        ".control",
        f"noise v(out,outs) vout dec {points} {start:.1e} {stop:.1e}",
        "setplot previous",
        "wrdata pump_noise.txt onoise_spectrum",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Frequencies and densities of a wrdata file of one real vector; the density across 1 ohm is in A²/Hz."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"pump noise sweep {path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise BenchError(f"pump noise sweep {path} has {table.shape[0]} rows of {table.shape[1]} columns")
    return table[:, 0], table[:, 1] ** 2


def pump_noise(inp, vlock):
    text, cpu = sim.ngspice(pump_noise_deck(inp, vlock), "pump_noise", inp.run_dir, ["pump_noise.txt"])
    f, density = read_sweep(inp.run_dir / "pump_noise.txt")
    return f, density, cpu


def pump_floor(f, density, sweep=PUMP_SWEEP, decade=FLOOR_DECADE):
    """White floor of the pump's noise PSD, S_w of a fit S_w + K/f over the top decade, with K and the fit's
    rms relative error.

    The sweep must span the jitter band with finite densities above zero and fall towards its floor: no rise
    over the top decade, the fit within 5% rms, the top point within 15% of the floor and no point 10% below it."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.size < 2 or not np.all(np.isfinite(f)) or np.any(np.diff(f) <= 0):
        raise BenchError("the pump noise sweep needs rising frequencies and one density for each")
    if f[0] > sweep[0] * 1.001 or f[-1] < sweep[1] * 0.999:
        raise BenchError(f"the pump noise sweep spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {sweep[0]:.0e} to "
                         f"{sweep[1]:.0e} Hz")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BenchError("the pump noise sweep has a density that is not a number above zero")
    top = (f >= decade[0] * 0.999) & (f <= decade[1] * 1.001)
    if np.count_nonzero(top) < 5:
        raise BenchError("the pump noise sweep has fewer than 5 points in its top decade")

    # least squares on the relative error, so every point of the decade counts alike
    basis = np.column_stack([np.ones(np.count_nonzero(top)), 1 / f[top]]) / density[top, None]
    (floor, slope), *_ = np.linalg.lstsq(basis, np.ones(np.count_nonzero(top)), rcond=None)
    rms = float(np.sqrt(np.mean((basis @ np.array([floor, slope]) - 1) ** 2)))
    if not floor > 0:
        raise BenchError(f"the pump noise sweep's top decade fits no floor above zero ({floor:.3g} A2/Hz)")
    if slope / decade[0] < -0.01 * floor:
        raise BenchError("the pump noise sweep rises over its top decade, so it does not fall towards a floor")
    if rms > 0.05:
        raise BenchError(f"the fit of a floor and 1/f over the top decade misses by {100 * rms:.1f}% rms")
    if density[-1] > 1.15 * floor:
        raise BenchError(f"the pump noise sweep ends {density[-1] / floor:.2f} times above its fitted floor")
    if np.any(density < 0.9 * floor):
        raise BenchError("the pump noise sweep falls more than 10% below its fitted floor")
    return float(floor), float(slope), rms


def at_offsets(f, values, offsets):
    """Values of a table at offsets, interpolated in log f."""
    return np.interp(np.log10(offsets), np.log10(f), values)


# ---- FILTER AND HOLD PATH ----

def filter_deck(inp, vtune, mask):
    vdd = inp.vdd
    levels = {"en": vdd, "hold": 0, "up": 0, "upb": vdd, "dn": 0, "dnb": vdd, "vco_en": 0,
              **icp_levels(ICP_DEFAULT, vdd), **band_levels(0, vdd), **mask_levels(mask, vdd)}
    lines = [
        "* filter transimpedance with its real loads, then the hold path's noise at vtune",
        f".include {inp.header}",
        f".include {inp.netlist}",
        f"vdd vdd 0 dc {vdd}",
        *code_lines(levels),
        bias_line(),
        "xcp vdd 0 up upb dn dnb ib_cp hold vmid in cp",
        "xlpf vdd 0 in vtune hold vmid lpf",
        "xvco vdd 0 tank_p tank_n ct vtune b0 b1 b2 b3 " + " ".join(f"m{k}" for k in range(16)) + " vco_en ib_vco vco_core",
        "xcoil vdd 0 tank_p tank_n ct coil",
        "xmon vdd 0 vtune ib_mon vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi vtune_mon",
        "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=1u",
        "* The pump's output has no DC path while its switches are off: 1 Gohm sets the operating point.",
        f"vset set 0 dc {vtune:.4f} ac 1",
        "rset set in 1e9",
        "iin 0 in dc 0 ac 1",
        ".control",
        "ac dec 20 1e4 3e8",
        "wrdata filter_ac.txt v(vtune) v(in)",
        "alter iin ac = 0",
        f"alter vhold dc = {vdd}",
        f"noise v(vtune) vset dec 1 {PN_OFFSET:.1e} {10 * PN_OFFSET:.1e}",
        "setplot previous", "let noise = onoise_spectrum[0]", 'echo "hold_noise_v = $&noise"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_and_hold(inp, vtune, mask):
    text, cpu = sim.ngspice(filter_deck(inp, vtune, mask), "filter", inp.run_dir, ["filter_ac.txt"])
    table = np.loadtxt(inp.run_dir / "filter_ac.txt", ndmin=2)
    if table.shape[1] != 6:
        raise BenchError(f"filter_ac.txt has {table.shape[1]} columns, expected 6")
    f, z, z_in = table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]
    return f, z, z_in, sim.echoed(text, "hold_noise_v"), cpu


def fit_filter(f, z, z_in, top=FIT_TOP):
    try:
        return fit_measured(f, z, z_in, top)
    except ValueError as error:
        raise BenchError(f"filter fit: {error}") from None


def fm_noise_dbc(kvco, volts, offset):
    """Single-sided phase noise of a small FM by a noise voltage: L = (Kvco·vn/fm)²/2."""
    return 10 * np.log10((kvco * volts / offset) ** 2 / 2)


def loop_figures(icp, filt, kvco_ends, sources):
    """Model bandwidth and margin at both Kvco ends of every band that can lock, and the worst jitter.

    Every pair is printed, so sign-off judges each band and each end on its own."""
    if not kvco_ends:
        raise BenchError("no band to judge the loop in")
    bandwidths, margins, jitters, inband, pump_inband = [], [], [], [], []
    for band, (low, high) in sorted(kvco_ends.items()):
        for kvco in (low, high):
            loop = Loop(icp, kvco, filt)
            bw, pm = loop.crossover()
            jitter = loop.jitter(sources)
            highest = loop.in_band(sources)
            bandwidths.append(bw / 1e6)
            margins.append(pm)
            jitters.append(jitter)
            inband.append(highest["total"])
            pump = ""
            if "pump" in highest:
                pump_inband.append(highest["pump"])
                pump = f", pump {highest['pump']:.1f}"
            log(f"model, band {band}, Kvco {kvco / 1e6:.0f} MHz/V, Icp {icp * 1e6:.0f} uA: bandwidth {bw / 1e6:.2f} MHz, "
                f"margin {pm:.1f} deg, jitter {jitter * 1e12:.3f} ps, in band at most {highest['total']:.1f} dBc/Hz"
                f"{pump}")
    figures = {"bw_mhz": bandwidths, "pm_deg": margins, "jitter_ps": [max(jitters) * 1e12],
               "inband_dbc": [max(inband)]}
    if pump_inband:
        figures["pump_inband_dbc"] = [max(pump_inband)]
    return figures


# ---- OSCILLATOR NOISE ----

def noise_points(locks):
    """Bands of the largest and the smallest Kvco at their lock points, of those that hold 6.4 GHz.

    locks[band] = (lock voltage, Kvco there). One band serves both ends when it is the only one."""
    held = {band: point for band, point in locks.items() if np.all(np.isfinite(point)) and point[1] > 0}
    if not held:
        raise BenchError("no band has a lock point for the oscillator noise")
    largest = max(held, key=lambda band: held[band][1])
    smallest = min(held, key=lambda band: held[band][1])
    return [largest] if largest == smallest else [largest, smallest]


def worse_noise(results):
    """The run (band, result) of the higher phase noise, which signs off."""
    if not results:
        raise BenchError("no oscillator noise run to judge")
    return max(results, key=lambda item: item[1]["pn_dbc"])


def oscillator_noise(runs, locks, kind):
    """Results of the noise runs in submission order, logged with their lock points; the worse one returned."""
    results = []
    for band, future in runs:
        try:
            results.append((band, future.result()))
        except osc_noise.NoiseError as error:
            raise BenchError(f"oscillator noise at band {band}, vtune {locks[band][0]:.3f} V: {error}") from None
    ends = ["largest", "smallest"]
    for (band, result), end in zip(results, ends):
        vlock, kvco = locks[band]
        log(f"run noise_b{band}: oscillator noise at the lock point of the {end} Kvco, band {band}, vtune {vlock:.3f} V, "
            f"Kvco {kvco / 1e6:.0f} MHz/V: {result['pn_dbc']:.2f} dBc/Hz at 1 MHz, {result['main_steps']} time points, "
            f"CPU {result['cpu_s']:.0f} s ({kind}, estimate)")
    if len(results) == 1:
        log(f"only band {results[0][0]} holds 6.4 GHz within the window, so one lock point serves both Kvco ends")
    worse_band, worse = worse_noise(results)
    for band, result in sorted(results, key=lambda item: item[0] != worse_band):
        which = "the worse, signed off" if band == worse_band else "the better"
        log(f"oscillator noise at band {band} ({which}):")
        for line in osc_noise.summary(result):
            log(f"  {line}")
    return worse


# ---- COLD START ----

def cold_lock(timing, icp, filt, kvco_ends, vdd, note=log):
    """Cold-start lock time in us: the worst path of the logic to its last fall of hold, then the model's
    settling from vmid to a lock point at either end of the wide window. Log lines go to note."""
    if not kvco_ends:
        raise BenchError("no band to judge the cold start in")
    parts = sequence(timing)
    names = {"bias": "bias", "oscillator": "oscillator and dividers", "search": "band search",
             "retries": f"{timing['RETRY_MAX']} retries", "return": "return to the band tried first"}
    hold_fall = sum(parts.values())
    note("cold start (model): " + ", ".join(f"{names[part]} {seconds * 1e6:.2f} us" for part, seconds in parts.items())
         + f", last fall of hold at {hold_fall * 1e6:.2f} us")

    # A lock point at a window end works on that end of the tuning curve. The secants over the window
    # bracket its slope, so the loop runs at both Kvco ends of every band that can lock.
    kvcos = sorted({kvco for ends in kvco_ends.values() for kvco in ends})
    worst = {}
    for window, shares in (("wide", WINDOW), ("accept", core.ACCEPT)):
        for share in shares:
            vlock = share * vdd
            try:
                times = [settling(Loop(icp, kvco, filt), vlock, vdd / 2) for kvco in kvcos]
            except NotSettled as error:
                # a loop that never settles has no lock time; the row then fails for want of a figure
                note(f"cold start (model): {error}, so no cold_lock_us is printed")
                return None
            worst[window] = max(worst.get(window, 0.0), max(times))
            note(f"cold start (model), lock point {vlock:.3f} V ({share:.2f} vdd, {window} window): settled after "
                 + ", ".join(f"{t * 1e6:.3f} us at {kvco / 1e6:.0f} MHz/V" for kvco, t in zip(kvcos, times))
                 + ", worst over the starting phases")
    total = hold_fall + worst["wide"]
    note(f"cold start (model): lock at {total * 1e6:.2f} us with {worst['wide'] * 1e6:.3f} us of settling at the "
         f"wide window's ends; {(hold_fall + worst['accept']) * 1e6:.2f} us at the accept window's ends")
    return total * 1e6


# ---- MASK SPREAD UNDER MISMATCH ----

def start_masks(pool, inp, band):
    rng = np.random.default_rng(MISMATCH_SEED)
    masks = []
    while len(masks) < MISMATCH_MASKS:
        mask = sum(1 << int(k) for k in rng.choice(16, core.K_SEL, replace=False))
        if mask not in masks:
            masks.append(mask)
    header = inp.mismatch_header(MISMATCH_SEED)
    lo, hi = (share * inp.vdd for share in WINDOW)
    runs = [(band, lo), (band, inp.vdd / 2), (band, hi)]
    return [(mask, start_tuning(pool, inp, runs, mask, f"mask{index}", header=header))
            for index, mask in enumerate(masks)]


def mask_spread(started, kind):
    figures = []
    for mask, runs in started:
        results = finish_tuning(runs, kind)
        kvco = (results[2]["f"] - results[0]["f"]) / (results[2]["vtune"] - results[0]["vtune"])
        figures.append((mask, kvco, np.mean([r["amp"] for r in results]), max(r["peak"] for r in results)))
        log(f"mask 0x{mask:04x} under mismatch seed {MISMATCH_SEED}: Kvco over the window "
            f"{kvco / 1e6:.1f} MHz/V, amplitude {figures[-1][2]:.3f} V, tank peak {figures[-1][3]:.3f} V")
    return figures


def spread_pct(values):
    values = np.asarray(values, dtype=float)
    return float(100 * (values.max() - values.min()) / values.mean())


# ---- THE BENCH ----

def run(inp):
    pool = ThreadPoolExecutor(max_workers=PROCESSES)
    try:
        return measure_blocks(pool, inp)
    finally:
        # after a failure the runs not yet started are dropped; the running ones end first
        pool.shutdown(cancel_futures=True)


def measure_blocks(pool, inp):
    """Every run goes to the pool once its inputs are known. This thread takes the results in the order of
    the steps and logs them, so the log keeps its order and the first step to fail gives the error."""
    timing = read_timing()
    mask = core.default_mask()
    log(f"bench blocks at {inp.corner}: mask 0x{mask:04x} of {core.K_SEL} pairs, every figure "
        f"{sim.kind(inp.netlist)} unless it says model")
    figures, extra = {}, {}

    pumping = pool.submit(pump, inp)
    edges = band_edges(pool, inp, mask)
    fmin, fmax, (overlap, boundary) = coverage(edges)
    figures["fmin_ghz"] = [fmin / 1e9]
    figures["fmax_ghz"] = [fmax / 1e9]
    figures["overlap_pct"] = [overlap]
    for band in range(16):
        log(f"band {band}: {edges[band][0] / 1e9:.4f} to {edges[band][1] / 1e9:.4f} GHz over vtune "
            f"{WINDOW[0]:.2f} to {WINDOW[1]:.2f} vdd")
    log(f"smallest overlap at the boundary of bands {boundary} and {boundary + 1}")

    tuning_curves = curves(pool, inp, edges, mask)
    kvco_ends, locks = {}, {}
    for band, points in tuning_curves.items():
        low, high, lock, kvco_lock = kvco_range(points)
        kvco_ends[band] = (low, high)
        locks[band] = (lock, kvco_lock)
        log(f"band {band} holds 6.4 GHz at {lock:.3f} V, Kvco {kvco_lock / 1e6:.0f} MHz/V there, "
            f"{low / 1e6:.0f} to {high / 1e6:.0f} MHz/V over the window")
    centre = min(locks, key=lambda band: abs(locks[band][0] - inp.vdd / 2))
    vlock, kvco_lock = locks[centre]
    steps = [((edges[b][0] + edges[b][1]) - (edges[b + 1][0] + edges[b + 1][1])) / 2 for b in range(15)
             if min(edges[b + 1][0], edges[b][0]) <= 6.55e9 and max(edges[b][1], edges[b + 1][1]) >= 6.25e9]
    extra["step_mhz"] = max(steps) / 1e6
    curve = tuning_curves[centre]
    vacc = [share * inp.vdd for share in core.ACCEPT]
    extra["accept_mhz"] = float(np.diff(np.interp(vacc, curve[:, 0], curve[:, 1]))[0] / 1e6)
    extra["accept_over_step"] = extra["accept_mhz"] / extra["step_mhz"]
    extra["lock_band"] = centre
    extra["lock_vtune_v"] = vlock
    extra["kvco_lock_mhz_v"] = kvco_lock / 1e6
    extra["tank_amp_v"] = float(np.interp(vlock, curve[:, 0], curve[:, 2]))

    # oscillator noise first, as the longest runs, at both Kvco ends side by side
    points = noise_points(locks)
    noise_runs = [(band, pool.submit(osc_noise.estimate, inp.run_dir, inp.header, inp.netlist, inp.vdd, band,
                                     locks[band][0], mask, PN_OFFSET, tag=f"noise_b{band}_")) for band in points]
    filter_run = pool.submit(filter_and_hold, inp, vlock, mask)
    pump_noise_run = pool.submit(pump_noise, inp, vlock)

    currents, cpu = pumping.result()
    log(f"run pump_dc: bias and pump, DC at out = vdd/2 at each icp code, CPU {cpu:.0f} s ({sim.kind(inp.netlist)})")
    for code, (up, down) in currents.items():
        extra[f"icp_up_ua_{code}"] = up
        extra[f"icp_dn_ua_{code}"] = down

    pump_freq, pump_density, cpu = pump_noise_run.result()
    log(f"run pump_noise: bias and pump with both sources steered to out, .noise at out = {vlock:.3f} V from "
        f"{PUMP_SWEEP[0] / 1e3:.0f} kHz to {PUMP_SWEEP[1] / 1e6:.0f} MHz, {pump_freq.size} points, default solver, "
        f"CPU {cpu:.1f} s ({sim.kind(inp.netlist)})")
    floor, _, rms = pump_floor(pump_freq, pump_density)
    offsets = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    swept = np.sqrt(at_offsets(pump_freq, pump_density, offsets)) * 1e12
    log("pump noise, both sources on: " + ", ".join(f"{value:.1f} pA/rtHz at {label}" for value, label in
                                                    zip(swept, ("10 kHz", "100 kHz", "1 MHz", "10 MHz", "100 MHz")))
        + f"; white floor {np.sqrt(floor) * 1e12:.2f} pA/rtHz from a fit of S_w + K/f over "
        f"{FLOOR_DECADE[0] / 1e6:.0f} to {FLOOR_DECADE[1] / 1e6:.0f} MHz, {100 * rms:.1f}% rms, with the top point "
        f"{pump_density[-1] / floor:.3f} times the floor")
    extra["pump_noise_pa_rthz"] = float(swept[2])
    extra["pump_noise_10k_pa_rthz"] = float(swept[0])
    extra["pump_floor_pa_rthz"] = float(np.sqrt(floor) * 1e12)

    f, z, z_in, hold_noise, cpu = filter_run.result()
    log(f"run filter: pump off, filter, varactors and monitor, .ac at vtune {vlock:.3f} V, "
        f"then .noise with hold high, CPU {cpu:.0f} s ({sim.kind(inp.netlist)})")
    filt = fit_filter(f, z, z_in)

    # The loop takes charge per unit of phase error, which is below the DC current, so the model takes
    # the detector and pump's charge per pulse. C3 as fitted stands for the core's varactors there.
    runner = loop_bench.Runner(inp.run_dir, inp.header, inp.netlist, inp.vdd, inp.corner)
    pulse_run = pool.submit(loop_bench.pulse_currents, runner, vlock, filt.c3)
    masks = start_masks(pool, inp, centre)

    # pulse_currents logs from its own thread, so this thread logs nothing until it returns
    pulse_up, pulse_dn = pulse_run.result()
    icp = 0.5 * (pulse_up + pulse_dn)

    # The cold start is a minute of model work, so it runs beside the oscillator noise run in a slot of
    # the pool, and its lines are logged in their place below.
    cold_notes = []
    cold_run = pool.submit(cold_lock, timing, icp, filt, kvco_ends, inp.vdd, cold_notes.append)
    extra["icp_pulse_up_ua"] = pulse_up * 1e6
    extra["icp_pulse_dn_ua"] = pulse_dn * 1e6
    log(f"run pump_pulse: detector, pump and filter at fixed phase errors: {pulse_up * 1e6:.1f} uA up and "
        f"{pulse_dn * 1e6:.1f} uA down per unit of phase error, against {np.mean(currents[ICP_DEFAULT]):.1f} uA DC "
        f"({sim.kind(inp.netlist)}); the model takes their mean")
    log(f"filter fitted to the .ac run: R1 {filt.r1 / 1e3:.2f} k, C1 {filt.c1 * 1e12:.2f} p, C2 {filt.c2 * 1e12:.3f} p, "
        f"R3 {filt.r3 / 1e3:.2f} k, C3 {filt.c3 * 1e12:.3f} p (as the pump node and vtune see them)")
    extra["hold_noise_nv_rthz"] = hold_noise * 1e9
    extra["hold_noise_dbc"] = float(fm_noise_dbc(kvco_lock, hold_noise, PN_OFFSET))

    noise = oscillator_noise(noise_runs, locks, sim.kind(inp.netlist))
    pn = float(noise["pn_dbc"])
    figures["pn1m_dbc"] = [pn]
    extra["array_share_pct"] = noise["array_share_pct"]

    # model: bandwidth, margin and jitter at both Kvco ends of every band that can lock
    loop = Loop(icp, kvco_lock, filt)
    duty = loop.t_reset * loop.f_ref
    steered = np.sqrt(steered_density(at_offsets(pump_freq, pump_density, offsets[:3]), floor, duty)) * 1e12
    log(f"pump noise at out with the sources steered there {duty:.3f} of the period (model, floor by the duty, "
        f"excess by its square): " + ", ".join(f"{value:.2f} pA/rtHz at {label}" for value, label in
                                                zip(steered, ("10 kHz", "100 kHz", "1 MHz"))))
    sources = {
        "oscillator": lambda freq: pn - 20 * np.log10(np.asarray(freq) / PN_OFFSET),
        "pump": (pump_freq, pump_density),
        "pump_floor": floor,
        "divider_pfd": lambda freq: np.full_like(np.asarray(freq, dtype=float), DIVIDER_PFD_DBC),
        "temp_k": 273.15 + float(inp.temp),
    }
    figures.update(loop_figures(icp, filt, kvco_ends, sources))
    met = "met" if figures["inband_dbc"][0] < INBAND_ALLOWANCE_DBC else "not met"
    log(f"in-band noise (model), worst of every band and Kvco end: total {figures['inband_dbc'][0]:.1f} dBc/Hz, "
        f"pump {figures['pump_inband_dbc'][0]:.1f} dBc/Hz, against the allowance of {INBAND_ALLOWANCE_DBC:.0f} "
        f"dBc/Hz: {met}")
    bandwidth, _ = loop.crossover()
    highest = loop.in_band(sources)
    freq = np.logspace(4, 8, 201)
    spectra = {source: np.asarray(level, dtype=float) for source, level in loop.noise(freq, sources).items()}
    for source, level in spectra.items():
        near = at_offsets(freq, level, np.array([1e5, 1e6]))
        log(f"model output noise from {source} at {kvco_lock / 1e6:.0f} MHz/V: {near[0]:.1f} dBc/Hz at 100 kHz, "
            f"{near[1]:.1f} at 1 MHz, {highest[source]:.1f} at most below the {bandwidth / 1e6:.2f} MHz bandwidth")

    lock_time = cold_run.result()
    for line in cold_notes:
        log(line)
    if lock_time is not None:
        figures["cold_lock_us"] = [lock_time]

    spread = mask_spread(masks, sim.kind(inp.netlist))
    extra["mask_kvco_spread_pct"] = spread_pct([item[1] for item in spread])
    extra["mask_amp_spread_pct"] = spread_pct([item[2] for item in spread])
    extra["mask_peak_max_v"] = max(item[3] for item in spread)

    # for the datasheet's plots; read back by nothing in sign-off
    record = {"corner": inp.corner, "vdd": inp.vdd, "edges": {str(b): list(e) for b, e in edges.items()},
              "curves": {str(b): points.tolist() for b, points in tuning_curves.items()},
              "noise_freq": freq.tolist(), "noise": {k: v.tolist() for k, v in spectra.items()},
              "oscillator_sources": noise["sources"], "pn1m_dbc": pn, "bandwidth_hz": bandwidth,
              "inband_allowance_dbc": INBAND_ALLOWANCE_DBC,
              "pump_noise": {"freq": pump_freq.tolist(), "density": pump_density.tolist(), "floor": floor,
                             "duty": duty}}
    (inp.run_dir / "blocks.json").write_text(json.dumps(record, indent=1))
    return figures, extra


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design run outside sign-off at this corner")
    parser.add_argument("--run", help="run folder of a design run")
    args = parser.parse_args()
    try:
        inp = sim.from_corner("blocks", args.corner, args.run) if args.corner else sim.from_signoff("blocks")
        figures, extra = run(inp)
    except (BenchError, loop_bench.BenchError, sim.SimError, measure.MeasureError, osc_noise.NoiseError,
            ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
