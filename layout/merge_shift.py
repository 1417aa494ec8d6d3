#!/usr/bin/env python3
"""Frequency shift of the merged core netlist against Magic's own with only its fingers joined."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))
import blocks  # noqa: E402
import cover  # noqa: E402
import measure  # noqa: E402
import merge_fingers  # noqa: E402
import sim  # noqa: E402

LIMIT_HZ = 5e6
CORNERS = ("tt", "fast_cold")
PROCESSES = 2
NETLISTS = ("joined", "merged")


def netlists(extracted, run_dir):
    """Magic's netlist with its fingers joined, and the merge of it, written into the run folder."""
    text = Path(extracted).read_text()
    paths = {name: run_dir / f"vco_core_{name}.spice" for name in NETLISTS}
    paths["joined"].write_text(merge_fingers.fingers_only(text))
    tally = merge_fingers.Tally()
    paths["merged"].write_text(merge_fingers.merge(text, tally)[0])
    for line in tally.report().splitlines():
        print(f"# merge: {line}", flush=True)
    return paths


def inputs(corner, name, netlist, run_dir):
    given = sim.from_corner("merge", corner, run_dir / corner / name, cells=[])
    return sim.Inputs(given.run_dir, given.header, cover.with_loads(netlist, given.run_dir), given.vdd, corner)


def shifts(results):
    """Merged less joined at each corner and band edge, in Hz."""
    rows = []
    for corner in sorted({corner for corner, _ in results}):
        joined, merged = results[(corner, "joined")], results[(corner, "merged")]
        for key, label in (("f_high_ghz", f"band {cover.TOP_BAND} at {cover.VTUNE[1]} V"),
                           ("f_low_ghz", f"band {cover.BOTTOM_BAND} at {cover.VTUNE[0]} V")):
            rows.append((corner, label, joined[key] * 1e9, merged[key] * 1e9, (merged[key] - joined[key]) * 1e9))
    return rows


def largest(rows):
    """The shift of largest size, with its sign, of rows from shifts()."""
    if not rows:
        raise ValueError("no shift measured")
    return max((row[4] for row in rows), key=abs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", nargs="?", default=str(ROOT / "build" / "extracted" / "vco_core.spice"),
                        help="Magic's netlist of the core")
    parser.add_argument("--run", default=str(ROOT / "build" / "run" / "merge"), help="run folder")
    parser.add_argument("--corner", action="append", help="a corner (tt and fast_cold unless given)")
    args = parser.parse_args()
    run_dir = Path(args.run).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        paths = netlists(args.extracted, run_dir)
        jobs = [(corner, name, inputs(corner, name, paths[name], run_dir))
                for corner in args.corner or CORNERS for name in NETLISTS]
        with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            started = [(corner, name, pool.submit(cover.run, inp)) for corner, name, inp in jobs]
            results = {(corner, name): future.result() for corner, name, future in started}
    except (merge_fingers.MergeError, cover.BenchError, blocks.BenchError, sim.SimError, measure.MeasureError,
            OSError, ValueError) as error:
        print(f"merge_shift: {error}", file=sys.stderr)
        return 1

    rows = [f"{'corner':10s} {'point':20s} {'joined GHz':>11s} {'merged GHz':>11s} {'shift MHz':>10s}"]
    measured = shifts(results)
    for corner, label, joined, merged, shift in measured:
        rows.append(f"{corner:10s} {label:20s} {joined / 1e9:11.5f} {merged / 1e9:11.5f} {shift / 1e6:10.2f}")
    worst = largest(measured)
    rows.append(f"largest shift {worst / 1e6:+.2f} MHz, limit {LIMIT_HZ / 1e6:.0f} MHz either way, "
                f"runs in {run_dir}/CORNER/NETLIST")
    print("\n".join(rows))
    (run_dir / "shift.txt").write_text("\n".join(rows) + "\n")
    return 0 if abs(worst) <= LIMIT_HZ else 1


if __name__ == "__main__":
    sys.exit(main())
