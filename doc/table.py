#!/usr/bin/env python3
"""Datasheet table of a loop run: each figure of the log against its limit in signoff/pll.limits.toml."""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRA = {
    "start_err_ps": ("Phase error at the first comparison", "ps"),
    "static_err_ps": ("Mean phase error over the last ten cycles", "ps"),
    "vtune_preset_v": ("Preset vtune for 6.4 GHz", "V"),
    "vtune_end_v": ("vtune at the end of the run", "V"),
    "band_code": ("Band code preset by the tuning runs", ""),
    "kvco_mhz_v": ("Kvco at the preset vtune", "MHz/V"),
    "loop_steps": ("Time points of the loop run", ""),
    "loop_cpu_s": ("CPU time of the loop run", "s"),
}


def main(path):
    text = Path(path).read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    if not figures:
        raise SystemExit(f"table: no figures in {path}")
    runs = [line[2:] for line in text.splitlines() if line.startswith("# run ") or line.startswith("# preset")]
    with open(ROOT / "signoff" / "pll.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    print("| Figure | Value | Limit | Row |")
    print("|---|---|---|---|")
    for row in rows:
        bench, name = row["figure"].split(".")
        if bench != "loop" or name not in figures:
            continue
        limit = " to ".join(str(row[k]) for k in ("min", "max") if k in row)
        bound = "at least " if "min" in row and "max" not in row else "at most " if "max" in row and "min" not in row else ""
        print(f"| {row['about'].split(';')[0]} | {float(figures[name]):.4g} {row.get('unit', '')} "
              f"| {bound}{limit} {row.get('unit', '')} | {row['name']} |")
    for name, (about, unit) in EXTRA.items():
        if name in figures:
            print(f"| {about} | {float(figures[name]):.4g} {unit} | | |")
    print()
    for run in runs:
        print(f"- {run}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: table.py LOOP_LOG")
    main(sys.argv[1])
