#!/usr/bin/env python3
"""Core bench: the margin by which the bands of the oscillator core cover 6.25 to 6.55 GHz over vtune 0.3 to 0.9 V."""
import argparse
import math
import re
import sys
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


def run(inp):
    mask = core.default_mask()
    log(f"bench core at {inp.corner}: mask 0x{mask:04x} of {core.K_SEL} pairs, vtune {VTUNE[0]} to {VTUNE[1]} V, "
        f"netlist {inp.netlist}")
    runs = [(TOP_BAND, VTUNE[1]), (BOTTOM_BAND, VTUNE[0])]
    f_high, f_low = edge_frequencies(blocks.tuning(inp, runs, mask, "cover"))
    cover = margin(f_high, f_low)
    log(f"band {TOP_BAND} at {VTUNE[1]} V: {f_high / 1e9:.4f} GHz, {(f_high - SPAN[1]) / 1e6:.1f} MHz above "
        f"{SPAN[1] / 1e9:.2f} GHz")
    log(f"band {BOTTOM_BAND} at {VTUNE[0]} V: {f_low / 1e9:.4f} GHz, {(SPAN[0] - f_low) / 1e6:.1f} MHz below "
        f"{SPAN[0] / 1e9:.2f} GHz")
    return {"cover_mhz": cover / 1e6, "f_high_ghz": f_high / 1e9, "f_low_ghz": f_low / 1e9}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design run outside sign-off at this corner")
    parser.add_argument("--run", help="run folder of a design run")
    args = parser.parse_args()
    if args.run and not args.corner:
        parser.error("--run is for design runs, with --corner")
    try:
        figures = run(inputs(args.corner, args.run))
    except (BenchError, blocks.BenchError, sim.SimError, measure.MeasureError, OSError, ValueError) as error:
        print(f"cover: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
