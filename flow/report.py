"""Figures of the stock flow's run on pll_ctrl, read from its own logs and reports."""
import argparse
import json
import re
import sys
from pathlib import Path

BASE = "ihp-sg13g2/pll_ctrl/base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"empty {path}")
    return text


# DETAILED ROUTER
def route_violations(log):
    # Only a finished run counts, and its last count is the final one.
    done = log.rfind("DRT-0198")
    if done < 0:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log[:done])
    if not counts:
        raise ReportError("no violation count from the detailed router")
    return int(counts[-1])


# FINAL TIMING
def final_timing(text):
    slacks = {}
    derates = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "corner" and len(fields) == 4:
                slacks[(fields[1], fields[2])] = float(fields[3])
            elif fields[0] == "derate" and len(fields) >= 3:
                derates[fields[1]] = float(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise ReportError(f"unparsed final timing line {number}: {line!r}") from None

    figures = {}
    for kind in ("setup_slack_ns", "hold_slack_ns"):
        missing = [corner for corner in CORNERS if (corner, kind) not in slacks]
        if missing:
            raise ReportError(f"no {kind} at corner {', '.join(missing)}")
        figures[kind] = min(slacks[(corner, kind)] for corner in CORNERS)
    for kind in ("late_pct", "early_pct"):
        if kind not in derates:
            raise ReportError(f"no derate {kind}")
    figures["derate_pct"] = min(derates["late_pct"], derates["early_pct"])
    return figures


# CELLS, AREA AND POWER
def cell_count(log):
    match = re.search(r"Cell type report:.*?\n(.*?)\n\s*Total\s+(\d+)\s", log, re.S)
    if not match:
        raise ReportError("no cell type report in the final log")
    fill = re.search(r"^\s*Fill cell\s+(\d+)\s", match.group(1), re.M)
    return int(match.group(2)) - (int(fill.group(1)) if fill else 0)


def core_area(metrics):
    try:
        return float(json.loads(metrics)["finish__design__core__area"])
    except (ValueError, KeyError, TypeError):
        raise ReportError("no core area in the final metrics") from None


def total_power(report):
    # Path reports above name corners too, so only the text after the power heading is read.
    heading = report.rfind("report_power\n")
    if heading < 0:
        raise ReportError("no power report in the final report")
    power = {}
    for corner, body in re.findall(r"^Corner: (\S+)\n(.*?)(?=^Corner: |\Z)", report[heading:], re.M | re.S):
        match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%", body, re.M)
        if not match:
            raise ReportError(f"no total power at corner {corner}")
        power[corner] = float(match.group(1))
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise ReportError(f"no power report at corner {', '.join(missing)}")
    return power


def drc_count(text):
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise ReportError(f"unparsed DRC count {text.strip()!r}")
    return int(text)


def collect(work):
    logs = Path(work) / "logs" / BASE
    reports = Path(work) / "reports" / BASE
    figures = {"route_violations": route_violations(read_text(logs / "5_2_route.log"))}
    figures.update(final_timing(read_text(reports / "6_final_sta.rpt")))
    notes = {
        "cells": cell_count(read_text(logs / "6_report.log")),
        "core_area_um2": core_area(read_text(logs / "6_report.json")),
    }
    for corner, watts in total_power(read_text(reports / "6_finish.rpt")).items():
        notes[f"power_{corner}_mw"] = watts * 1e3
    notes["drc_violations"] = drc_count((reports / "6_drc_count.rpt").read_text()
                                        if (reports / "6_drc_count.rpt").is_file() else "missing")
    return figures, notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=Path(__file__).resolve().parent.parent / "build/flow")
    args = parser.parse_args()
    try:
        figures, notes = collect(args.work)
    except ReportError as error:
        print(f"flow/report.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:.3f}")
    print(f"# cells = {notes['cells']}")
    print(f"# core_area_um2 = {notes['core_area_um2']:.1f}")
    for corner in CORNERS:
        print(f"# power_{corner}_mw = {notes[f'power_{corner}_mw']:.3f}")
    print(f"# drc_violations = {notes['drc_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
