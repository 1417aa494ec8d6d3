#!/usr/bin/env python3
"""Core bench: the bands' cover of 6.25 to 6.55 GHz over vtune 0.3 to 0.9 V, and a fixed band's drift and pushing."""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import blocks  # noqa: E402
import core  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPAN = (6.25e9, 6.55e9)
VTUNE = (0.3, 0.9)                      # volts at every corner, not shares of vdd
TOP_BAND = 0                            # a higher code adds capacitance
BOTTOM_BAND = 15
LOADS = ("bias", "coil", "div2_cml")    # schematics that the tuning deck needs beside the core
TARGET = 6.4e9
DRIFT_TUNES = (0.3, 0.6, 0.9)
DRIFT_ENDS = (("cold", -40, 12), ("hot", 105, 10))   # name, temperature, coil Q
PUSH_STEP = 0.02
# Longer runs for drift and pushing, counted over the last 3 ns. The frequency settles with about 2.7 ns
# after start-up (fast_hot_high), so counting starts at 7 ns, where the halves agree within 0.5 MHz.
SETTLED_STOP = 10e-9
SETTLED_FROM = 7e-9
SETTLED_HZ = 1e6                        # the two halves of a counted window agree this closely


class BenchError(Exception):
    pass


def log(text):
    print(f"# {text}", flush=True)


def margin(f_high, f_low):
    """The smaller of f_high above the span and f_low below it, in Hz; negative where a side falls short."""
    try:
        high, low = float(f_high), float(f_low)
    except (TypeError, ValueError):
        raise BenchError(f"band edges {f_high!r} and {f_low!r} are not numbers") from None
    if not (math.isfinite(high) and math.isfinite(low) and 0 < low < high):
        raise BenchError(f"band edges of {low:.4e} and {high:.4e} Hz are not a rising pair of frequencies")
    return min(high - SPAN[1], SPAN[0] - low)


# ---- INPUTS ----

def with_loads(netlist, run_dir):
    """A netlist in the run folder that holds the given core and the load cells' schematics."""
    netlist = Path(netlist).resolve()
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}
    if "vco_core" not in defined:
        raise BenchError(f"{netlist} defines no vco_core")

    # A netlist that already holds a load cell keeps its own, so no subcircuit is defined twice.
    lines = ["* vco_core as given, and the schematics of its loads", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / f'{cell}.sp'}" for cell in LOADS if cell not in defined]
    path = Path(run_dir) / "core_loads.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def inputs(corner=None, run_dir=None):
    if corner:
        given = sim.from_corner("cover", corner, run_dir, cells=["vco_core"])
    else:
        given = sim.from_signoff("cover")
    netlist = with_loads(given.netlist, given.run_dir)
    return sim.Inputs(given.run_dir, given.header, netlist, given.vdd, given.corner)


# ---- BAND EDGES ----

def edge_frequencies(results):
    """Band 0 at the top of the window and band 15 at its bottom, from the tuning runs."""
    found = {(result["band"], round(result["vtune"], 6)): result["f"] for result in results}
    try:
        return found[(TOP_BAND, VTUNE[1])], found[(BOTTOM_BAND, VTUNE[0])]
    except KeyError as missing:
        raise BenchError(f"no tuning run at band and vtune {missing}") from None


# ---- DRIFT AND PUSHING ----

def variant_header(inp, name, temp=None, coilq=None, vdd=None):
    """A copy of the corner's model header with its temperature, coil Q or supply replaced."""
    text = inp.header.read_text()
    for key, pattern, value in (("temperature", r"^\.temp\s+\S+$", temp and f".temp {temp}"),
                                ("coil Q", r"^\.param coilq=\S+$", coilq and f".param coilq={coilq}"),
                                ("supply", r"^\.param vdd=\S+$", vdd and f".param vdd={vdd:.4f}")):
        if value is None:
            continue
        text, count = re.subn(pattern, value, text, flags=re.M)
        if count != 1:
            raise BenchError(f"the header {inp.header} holds {count} {key} lines, not one")
    path = inp.run_dir / f"header_{name}.spice"
    path.write_text(text)
    return path


def settled_frequency(result):
    """The run's frequency, once the two halves of its counted window agree within SETTLED_HZ."""
    edges = result["edges"]
    half = edges.size // 2
    if half < 5:
        raise BenchError(f"band {result['band']} at {result['vtune']:.3f} V: {edges.size} edges are too few")
    first = half / (edges[half] - edges[0])
    second = (edges.size - 1 - half) / (edges[-1] - edges[half])
    if abs(first - second) > SETTLED_HZ:
        raise BenchError(f"band {result['band']} at {result['vtune']:.3f} V is not settled: "
                         f"{first / 1e9:.5f} and {second / 1e9:.5f} GHz in the two halves of its window")
    return result["f"]


def nearest_code(f_top, f_bottom):
    """The code whose frequency at vmid lies nearest TARGET, from codes 0 and 15: 1/f^2 is linear in the bank's code."""
    top, bottom = 1 / f_top ** 2, 1 / f_bottom ** 2
    if not top < bottom:
        raise BenchError(f"code 0 at {f_top / 1e9:.4f} GHz is not above code 15 at {f_bottom / 1e9:.4f} GHz")
    code = (1 / TARGET ** 2 - top) / (bottom - top) * BOTTOM_BAND
    return min(max(round(code), TOP_BAND), BOTTOM_BAND)


def nearest_band(inp, mask, results):
    """The band nearest TARGET at vmid, among the estimate from codes 0 and 15 and its neighbours."""
    vmid = inp.vdd / 2
    at_vmid = {result["band"]: result["f"] for result in results if abs(result["vtune"] - vmid) < 1e-6}
    if sorted(at_vmid) != [TOP_BAND, BOTTOM_BAND]:
        raise BenchError(f"no runs of codes {TOP_BAND} and {BOTTOM_BAND} at vmid {vmid:.3f} V")
    guess = nearest_code(at_vmid[TOP_BAND], at_vmid[BOTTOM_BAND])
    codes = [code for code in (guess - 1, guess, guess + 1) if TOP_BAND <= code <= BOTTOM_BAND]
    results = blocks.tuning(inp, [(code, vmid) for code in codes], mask, "nearest")
    best = min(results, key=lambda result: abs(result["f"] - TARGET))
    log("band nearest {:.1f} GHz at vmid {:.3f} V: {}".format(
        TARGET / 1e9, vmid, ", ".join(f"band {r['band']} {r['f'] / 1e9:.4f} GHz" for r in results)))
    return best["band"]


def settled_runs(inp, runs, mask, name, header):
    runs = blocks.tagged(runs, name)
    results, cpu = blocks.tuning_process(inp, runs, mask, name, header, stop=SETTLED_STOP, count_from=SETTLED_FROM)
    log(blocks.tuning_note(name, runs, cpu, sim.kind(inp.netlist)))
    return [settled_frequency(result) for result in results]


def drift_jobs(inp, band, mask, pool):
    """The band at DRIFT_TUNES at both temperature ends, each end in one process."""
    jobs = {}
    for name, temp, coilq in DRIFT_ENDS:
        header = variant_header(inp, name, temp=temp, coilq=coilq)
        jobs[name] = pool.submit(settled_runs, inp, [(band, tune) for tune in DRIFT_TUNES], mask, name, header)
    return jobs


def push_jobs(inp, band, mask, pool):
    """The band with the supply 20 mV low, nominal and high, codes and vtune (at vmid) moving with it."""
    jobs = {}
    for name, step in (("vdd_low", -PUSH_STEP), ("vdd_nominal", 0.0), ("vdd_high", PUSH_STEP)):
        vdd = inp.vdd + step
        moved = sim.Inputs(inp.run_dir, variant_header(inp, name, vdd=vdd), inp.netlist, vdd, inp.corner)
        jobs[name] = pool.submit(settled_runs, moved, [(band, vdd / 2)], mask, name, moved.header)
    return jobs


def worst_drift(cold, hot):
    return max(abs(b - a) for a, b in zip(cold, hot))


def worst_pushing(low, nominal, high):
    return max(abs(high - nominal), abs(nominal - low)) / PUSH_STEP


def run(inp, jobs=3):
    mask = core.default_mask()
    log(f"bench core at {inp.corner}: mask 0x{mask:04x} of {core.K_SEL} pairs, vtune {VTUNE[0]} to {VTUNE[1]} V, "
        f"{sim.kind(inp.netlist)}")
    vmid = inp.vdd / 2
    runs = [(TOP_BAND, VTUNE[1]), (BOTTOM_BAND, VTUNE[0]), (TOP_BAND, vmid), (BOTTOM_BAND, vmid)]
    results = blocks.tuning(inp, runs, mask, "cover")
    f_high, f_low = edge_frequencies(results)
    cover = margin(f_high, f_low)
    log(f"band {TOP_BAND} at {VTUNE[1]} V: {f_high / 1e9:.4f} GHz, {(f_high - SPAN[1]) / 1e6:.1f} MHz above "
        f"{SPAN[1] / 1e9:.2f} GHz")
    log(f"band {BOTTOM_BAND} at {VTUNE[0]} V: {f_low / 1e9:.4f} GHz, {(SPAN[0] - f_low) / 1e6:.1f} MHz below "
        f"{SPAN[0] / 1e9:.2f} GHz")
    figures = {"cover_mhz": cover / 1e6, "f_high_ghz": f_high / 1e9, "f_low_ghz": f_low / 1e9}

    band = nearest_band(inp, mask, results)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        started = {**drift_jobs(inp, band, mask, pool), **push_jobs(inp, band, mask, pool)}
        done = {name: job.result() for name, job in started.items()}
    drift_freqs = {name: done[name] for name, _, _ in DRIFT_ENDS}
    push_freqs = {name: done[name][0] for name in ("vdd_low", "vdd_nominal", "vdd_high")}
    worst = worst_drift(drift_freqs["cold"], drift_freqs["hot"])
    push = worst_pushing(push_freqs["vdd_low"], push_freqs["vdd_nominal"], push_freqs["vdd_high"])
    figures["drift_band"] = band
    for name, _, _ in DRIFT_ENDS:
        for tune, value in zip(DRIFT_TUNES, drift_freqs[name]):
            figures[f"f_{name}_v0p{round(tune * 10)}_ghz"] = value / 1e9
    figures["drift_mhz"] = worst / 1e6
    for name, value in push_freqs.items():
        figures[f"f_{name}_ghz"] = value / 1e9
    figures["pushing_mhz_per_v"] = push / 1e6
    log(f"band {band}: drift from -40 to 105 C (coil Q 12 to 10) "
        + ", ".join(f"{(hot - cold) / 1e6:+.1f} MHz at {tune} V"
                    for tune, cold, hot in zip(DRIFT_TUNES, drift_freqs["cold"], drift_freqs["hot"])))
    log(f"band {band}: {push / 1e6:.0f} MHz/V for {1e3 * PUSH_STEP:.0f} mV of supply either way, codes, mask and "
        f"vtune at vmid moving with it")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design run outside sign-off at this corner")
    parser.add_argument("--run", help="run folder of a design run")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    args = parser.parse_args()
    if args.run and not args.corner:
        parser.error("--run is for design runs, with --corner")
    try:
        figures = run(inputs(args.corner, args.run), args.jobs)
    except (BenchError, blocks.BenchError, sim.SimError, measure.MeasureError, OSError, ValueError) as error:
        print(f"cover: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
