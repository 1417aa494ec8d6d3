#!/usr/bin/env python3
"""Datasheet table of a loop run: each figure of the log against its limit in signoff/pll.limits.toml."""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRA = {
    "start_err_ps": ("Phase error at the second comparison, where the step starts", "ps"),
    "start_dv_mv": ("vtune preset off the whole deck's lock point", "mV"),
    "settled_err_ps": ("Mean phase error over the settling run's last ten cycles", "ps"),
    "lock_start_err_ps": ("Phase error at the ten-cycle run's second comparison", "ps"),
    "vtune_lock_v": ("Lock point of the whole deck", "V"),
    "band_code": ("Band code from the tuning runs", ""),
    "kvco_mhz_v": ("Kvco at the lock point", "MHz/V"),
    "icp_up_ua": ("Pump charge per unit phase error, up", "uA"),
    "icp_dn_ua": ("Pump charge per unit phase error, down", "uA"),
    "icp_dc_up_ua": ("Pump DC current, up", "uA"),
    "icp_dc_dn_ua": ("Pump DC current, down", "uA"),
    "kvco_deck_mhz_v": ("Kvco of the whole deck near its lock point", "MHz/V"),
    "model_bw_mhz": ("Model bandwidth with the measured pump, filter and Kvco", "MHz"),
    "model_pm_deg": ("Model phase margin", "deg"),
}
DECIMALS = {"cycles_per_ref": 4}


def value(name, text):
    if name in DECIMALS:
        return f"{float(text):.{DECIMALS[name]}f}"
    return f"{float(text):.4g}"


def main(path):
    text = Path(path).read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    if not figures:
        raise SystemExit(f"table: no figures in {path}")
    runs = [line[2:] for line in text.splitlines()
            if line.startswith(("# run ", "# preset", "# model", "# cost of the corner"))]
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
        unit = row.get("unit", "")
        print(f"| {row['about'].split(';')[0]} | {value(name, figures[name])} {unit}".rstrip()
              + f" | {bound}{limit} {unit}".rstrip() + f" | {row['name']} |")
    for name, (about, unit) in EXTRA.items():
        if name in figures:
            print(f"| {about} | {value(name, figures[name])} {unit}".rstrip() + " | | |")
    print()
    for run in runs:
        print(f"- {run}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: table.py LOOP_LOG")
    main(sys.argv[1])
