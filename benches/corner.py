#!/usr/bin/env python3
"""Print the ngspice header of one design corner, for design runs outside sign-off."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = [ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "vco_core.limits.toml"]
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}

# Crossings that the supply and temperature ranges allow but the locked corners do not hold:
# slow transistors cold, fast transistors hot at low supply, each with the passives the other way.
CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "wcs",
     "params": {"coilq": 10}},
    {"name": "fast_hot", "process": "ff", "vdd": 1.14, "temp": 105, "res": "wcs", "cap": "wcs", "hbt": "bcs",
     "params": {"coilq": 12}},
    {"name": "fast_hot_high", "process": "ff", "vdd": 1.26, "temp": 105, "res": "wcs", "cap": "wcs", "hbt": "bcs",
     "params": {"coilq": 10}},
]


def corners():
    """Every corner of the limits files, the first file's where both name one, then the crossings."""
    found = {}
    for path in LIMITS:
        with open(path, "rb") as handle:
            for entry in tomllib.load(handle).get("corner", []):
                found.setdefault(entry["name"], entry)
    for entry in CROSSINGS:
        found.setdefault(entry["name"], entry)
    return found


def corner(name):
    known = corners()
    if name not in known:
        raise SystemExit(f"corner: no corner '{name}' (have {', '.join(known)})")
    return known[name]


def header(name, temp=None, vdd=None):
    c = corner(name)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = c["process"]
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib {MOS[process]}",
        f".lib {models}/cornerMOShv.lib {MOS[process]}",
        f".lib {models}/cornerRES.lib res_{c.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{c.get('cap', 'typ')}",
        f".lib {models}/cornerHBT.lib hbt_{c.get('hbt', 'typ')}",
        f".lib {models}/cornerDIO.lib {DIODE[process]}",
        ".option seed=1",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd'] if vdd is None else vdd}",
    ]
    lines += [f".param {key}={value}" for key, value in c.get("params", {}).items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: corner.py CORNER [TEMP] [VDD]")
    temp = float(sys.argv[2]) if len(sys.argv) > 2 else None
    vdd = float(sys.argv[3]) if len(sys.argv) > 3 else None
    sys.stdout.write(header(sys.argv[1], temp, vdd))
