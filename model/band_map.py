#!/usr/bin/env python3
"""Write the logic bench's band map from a blocks design run's log."""
import argparse
import json
import re
import sys
from pathlib import Path

BAND = re.compile(r"^# band (\d+): ([\d.]+) to ([\d.]+) GHz over vtune ([\d.]+) to ([\d.]+) vdd$", re.M)
FILTER = re.compile(r"filter fitted to the \.ac run: R1 ([\d.]+) k, C1 ([\d.]+) p")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
HEADER = re.compile(r"^# bench blocks at (\w+): (.*)$", re.M)


def read_header(text):
    """The corner of a blocks log and what its oscillator core was, from the log's first line."""
    found = HEADER.search(text)
    if not found:
        raise ValueError("the log has no '# bench blocks at' line")
    core = "vco_core extracted" if "vco_core extracted" in found[2] else "vco_core schematic"
    return found[1], core


def read_log(text):
    bands = {int(m[1]): (float(m[2]) * 1e9, float(m[3]) * 1e9, float(m[4]), float(m[5]))
             for m in BAND.finditer(text)}
    if sorted(bands) != list(range(16)):
        raise ValueError(f"the log holds band lines for codes {sorted(bands)}, not 0 to 15")
    shares = {band[2:] for band in bands.values()}
    if len(shares) != 1:
        raise ValueError("the band lines give different vtune windows")
    found = FILTER.search(text)
    if not found:
        raise ValueError("the log has no fitted filter line")
    figures = {m[1]: float(m[2]) for m in FIGURE.finditer(text)}
    names = [f"icp_up_ua_{code}" for code in range(4)] + [f"icp_dn_ua_{code}" for code in range(4)]
    names += ["icp_pulse_up_ua", "icp_pulse_dn_ua"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"the log lacks {', '.join(missing)}")
    return bands, shares.pop(), float(found[1]) * 1e3, float(found[2]) * 1e-12, figures


def band_map(text, corner, source, vdd):
    logged_corner, core = read_header(text)
    if logged_corner != corner:
        raise ValueError(f"the log is of corner {logged_corner}, not {corner}")
    bands, (low, high), r1, c1, figures = read_log(text)
    dc = [(figures[f"icp_up_ua_{code}"] + figures[f"icp_dn_ua_{code}"]) / 2 for code in range(4)]
    pulse = (figures["icp_pulse_up_ua"] + figures["icp_pulse_dn_ua"]) / 2
    return {
        "generated_by": f"model/band_map.py from {source}, blocks run at {corner}, {core}; regenerate, never edit",
        "corner": corner,
        "core": core,
        "vdd": vdd,
        "window_v": [round(low * vdd, 6), round(high * vdd, 6)],
        "bands_hz": [[bands[code][0], bands[code][1]] for code in range(16)],
        # the pump delivers less per unit of phase error than its DC current, in the same ratio at each code
        "icp_a": [current * 1e-6 * pulse / dc[1] for current in dc],
        "r1_ohm": r1,
        "c1_f": c1,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="a blocks design run's log, e.g. build/run/blocks-tt.log")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default="model/band_map_tt.json")
    args = parser.parse_args()
    try:
        record = band_map(Path(args.log).read_text(), args.corner, args.log, args.vdd)
    except (OSError, ValueError) as error:
        print(f"band_map: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
