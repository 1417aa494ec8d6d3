#!/usr/bin/env python3
"""Frequency drift of a fixed band code and vtune from -40 to 105 C (tt process, 1.2 V), on the extracted core."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import core  # noqa: E402

DECK = ROOT / "benches" / "vco_core.sp"
EXTRACTED = ROOT / "build" / "extracted" / "vco_core_sim.spice"
TEMPS = (-40.0, 27.0, 105.0)
TUNES = (0.3, 0.6, 0.9)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class DriftError(Exception):
    pass


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def worst_drift(freqs):
    """Largest frequency change between any two temperatures, at each vtune and over all of them.

    freqs maps (temp, vtune) to a frequency in GHz. Returns ({vtune: MHz}, worst MHz).
    """
    temps = sorted({temp for temp, _ in freqs})
    tunes = sorted({tune for _, tune in freqs})
    if len(temps) < 2 or not tunes:
        raise DriftError("drift needs at least two temperatures")
    by_tune = {}
    for tune in tunes:
        values = []
        for temp in temps:
            value = freqs.get((temp, tune))
            if value is None or not value > 0:
                raise DriftError(f"no frequency at {temp} C, vtune {tune} V")
            values.append(value)
        by_tune[tune] = (max(values) - min(values)) * 1e3
    return by_tune, max(by_tune.values())


def deck_text(band, vtune, pairs, netlist=EXTRACTED):
    if not Path(netlist).is_file():
        raise DriftError(f"no extracted core at {netlist}: run make extracted")
    text, swapped = re.subn(r"^\.include cells/vco_core\.sp$", f".include {netlist}", DECK.read_text(), count=1, flags=re.M)
    if swapped != 1:
        raise DriftError(f"{DECK.name}: the core's include line not found")
    conditions = f".param band={band} vtune={vtune} pairs={pairs} first=0"
    text, count = re.subn(r"^\.param band=.*$", conditions, text, count=1, flags=re.M)
    text, found = re.subn(r"^\.param freq=.*$", ".param freq=1 table=0 kvco=0 gain=0 startup=0 push=0",
                          text, count=1, flags=re.M)
    if count != 1 or found != 1:
        raise DriftError(f"{DECK.name}: conditions line not found")
    return text


def run_point(run_root, band, vtune, pairs, temp):
    run_dir = run_root / f"t{temp:+.0f}_v{vtune:.2f}"
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "drift.sp"
    deck.write_text(deck_text(band, vtune, pairs))
    done = subprocess.run([str(ROOT / "benches" / "run_deck.sh"), str(deck), "tt", str(run_dir), str(temp), "1.2"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise DriftError(f"ngspice failed at {temp} C, vtune {vtune} V: see {run_dir / 'run.log'}")
    figures = parse_figures(done.stdout)
    name = f"f_b{band}_v0p{round(vtune * 10)}_ghz"
    if name not in figures:
        raise DriftError(f"{name} missing at {temp} C, vtune {vtune} V")
    return figures[name]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--pairs", type=int, default=core.K_SEL)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "run" / "drift")
    args = parser.parse_args()

    points = [(temp, tune) for temp in TEMPS for tune in TUNES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = pool.map(lambda p: run_point(args.run, args.band, p[1], args.pairs, p[0]), points)
        freqs = dict(zip(points, results))

    for (temp, tune), value in sorted(freqs.items()):
        print(f"f_t{temp:+.0f}_v0p{round(tune * 10)}_ghz = {value:.6f}".replace("+", "p").replace("-", "m"))
    by_tune, worst = worst_drift(freqs)
    for tune, value in by_tune.items():
        print(f"drift_v0p{round(tune * 10)}_mhz = {value:.2f}")
    print(f"drift_mhz = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except DriftError as error:
        sys.exit(f"drift: {error}")
