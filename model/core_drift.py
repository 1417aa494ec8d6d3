#!/usr/bin/env python3
"""Write the logic bench's drift and pushing of a fixed band code from a core bench's log."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

HEADER = re.compile(r"^# bench core at (\w+): (.*)$", re.M)
VTUNE = (0.3, 0.6, 0.9)
TEMPS = (-40.0, 105.0)
SUPPLY_STEP = 0.040                 # -20 mV to +20 mV
FREQUENCIES = [f"f_{end}_v0p{round(v * 10)}_ghz" for end in ("cold", "hot") for v in VTUNE]
FREQUENCIES += ["f_vdd_low_ghz", "f_vdd_high_ghz"]
FIGURES = FREQUENCIES + ["drift_band", "drift_mhz", "pushing_mhz_per_v"]

# the bench works its own figures out before it rounds the frequencies it prints
DRIFT_SLACK_MHZ = 0.2
PUSHING_SLACK = 0.02


def read_header(text):
    found = HEADER.findall(text)
    if len(found) != 1:
        raise ValueError(f"the log has {len(found)} '# bench core at' lines, not one")
    return found[0]


def read_figures(text):
    figures = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name}\s*=(.*)$", text, re.M)
        if not lines:
            raise ValueError(f"the log lacks {name}")
        if len(set(line.strip() for line in lines)) > 1:
            raise ValueError(f"the log gives {name} {len(lines)} different values")
        try:
            number = float(lines[0].strip())
        except ValueError:
            raise ValueError(f"{name} = {lines[0].strip()!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} = {number} is not finite")
        figures[name] = number
    for name in FREQUENCIES:
        if figures[name] <= 0:
            raise ValueError(f"{name} = {figures[name]} is not a frequency")
    band = figures["drift_band"]
    if band != int(band) or not 0 <= band <= 15:
        raise ValueError(f"drift_band = {band} is not a band code")
    return figures


def core_drift(text, corner, source):
    logged_corner, description = read_header(text)
    if logged_corner != corner:
        raise ValueError(f"the log is of corner {logged_corner}, not {corner}")
    figures = read_figures(text)

    # hot minus cold, so a core that slows as it heats drifts negative
    drift_ghz = [figures[f"f_hot_v0p{round(v * 10)}_ghz"] - figures[f"f_cold_v0p{round(v * 10)}_ghz"] for v in VTUNE]
    worst = max(abs(d) for d in drift_ghz) * 1e3
    if abs(worst - figures["drift_mhz"]) > DRIFT_SLACK_MHZ + 0.01 * figures["drift_mhz"]:
        raise ValueError(f"drift_mhz = {figures['drift_mhz']} but the frequencies differ by up to {worst:.3f} MHz")

    # The sign comes from the two supply points, because the bench's figure is judged against a maximum and
    # may be a magnitude. The mean slope over the whole step can never exceed the larger of its two halves,
    # whichever the bench reports, so only that side is checked.
    pushing = (figures["f_vdd_high_ghz"] - figures["f_vdd_low_ghz"]) * 1e9 / SUPPLY_STEP
    logged = figures["pushing_mhz_per_v"]
    if abs(pushing) / 1e6 > abs(logged) * (1 + PUSHING_SLACK) + 0.5:
        raise ValueError(f"pushing_mhz_per_v = {logged} but the two supply points give {pushing / 1e6:.2f} MHz/V")
    if logged < 0 < pushing:
        raise ValueError(f"pushing_mhz_per_v = {logged} but the frequency rises with the supply")

    return {
        "generated_by": f"model/core_drift.py from {source}, core run at {corner} ({description}); "
                        f"regenerate, never edit",
        "corner": corner,
        "core": description,
        "band": int(figures["drift_band"]),
        "vtune_v": list(VTUNE),
        "temps_c": list(TEMPS),
        "span_k": TEMPS[1] - TEMPS[0],
        "drift_hz": [round(d * 1e9) for d in drift_ghz],
        "pushing_hz_per_v": round(pushing),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="the log of a core bench run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="model/core_drift.json")
    args = parser.parse_args()
    try:
        record = core_drift(Path(args.log).read_text(), args.corner, args.log)
    except (OSError, ValueError) as error:
        print(f"core_drift: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
