#!/usr/bin/env python3
"""Logic bench: pll_ctrl in Icarus under cocotb, the plant closing the loop, and the C bring-up."""
import argparse
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["pll_sync.sv", "pll_count.sv", "pll_search.sv", "pll_lockdet.sv", "pll_regs.sv", "pll_seq.sv",
           "pll_ctrl.sv"]
CASE_MODULE = "logic_tb"
MAP_FILE = ROOT / "model" / "band_map_tt.json"
DRIFT_FILE = ROOT / "model" / "core_drift.json"
SEED = 1

# the band search alone: counts of codes 0 and 15, the placed trials, retries, the accept window, the range's ends
SEARCH_CASES = ("cold_start", "smallest_step", "band_miss_12mhz", "band_miss_one_band", "range_end_fast",
                "range_end_slow", "accept_window_step", "between_bands", "start_timing")


class BenchError(Exception):
    pass


def map_label(path, kind="band map"):
    """A generated file's own account of the run it came from; a file that cannot be read stops the bench."""
    try:
        return json.loads(Path(path).read_text())["generated_by"]
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise BenchError(f"{kind} {path}: {error}") from None


def build_firmware(run_dir):
    library = run_dir / "libpll_bringup.so"
    command = ["gcc", "-std=c99", "-O2", "-Wall", "-Wextra", "-Werror", "-shared", "-fPIC",
               "-o", str(library), str(ROOT / "fw" / "pll_bringup.c")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"gcc failed on the bring-up code:\n{done.stderr}")
    return library


def simulate(run_dir, library, band_map, drift, cases=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build_dir = run_dir / "sim"
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="pll_ctrl",
                 includes=[ROOT / "rtl"], build_dir=build_dir, timescale=("1ps", "1ps"), always=True,
                 log_file=run_dir / "build.log")
    results = run_dir / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    selection = None if cases is None else rf"^{CASE_MODULE}\.({'|'.join(cases)})$"
    (run_dir / "results.xml").unlink(missing_ok=True)
    xml = runner.test(hdl_toplevel="pll_ctrl", test_module=CASE_MODULE, build_dir=build_dir,
                      test_dir=run_dir, seed=SEED, test_filter=selection,
                      extra_env={"LOGIC_RESULTS": str(results), "LOGIC_FIRMWARE": str(library),
                                 "LOGIC_MAP": str(band_map), "LOGIC_DRIFT": str(drift),
                                 "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)])},
                      results_xml=str(run_dir / "results.xml"), log_file=run_dir / "sim.log")
    return Path(xml), results


def read_results(xml_path, records_path, reset_count=True):
    """Cases run to their end, the failed ones with their messages, and the reset test's unknown bits."""
    if not xml_path.is_file():
        raise BenchError(f"no results file {xml_path}: the simulation did not finish")
    try:
        root = ElementTree.parse(xml_path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {xml_path} is garbled: {error}") from None
    cases, failed = [], []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("a test case in the results has no name")
        cases.append(name)
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        if problem is not None:
            failed.append((name, (problem.get("message") or problem.text or "").strip()))
    if not cases:
        raise BenchError("the results hold no test case")
    records = []
    if records_path.is_file():
        for line in records_path.read_text().splitlines():
            try:
                records.append(json.loads(line))
            except json.JSONDecodeError:
                raise BenchError(f"unreadable case record: {line!r}") from None
    unknowns = [r["reset_unknowns"] for r in records if r.get("case") == "reset_outputs"]
    if not reset_count:
        return cases, failed, records, None
    if len(unknowns) != 1:
        raise BenchError("the reset test left no count of unknown outputs")
    return cases, failed, records, unknowns[0]


def check_selection(cases, wanted):
    """A selection must run exactly its own cases, so a renamed or dropped case cannot pass unseen."""
    if sorted(cases) != sorted(wanted):
        missing = sorted(set(wanted) - set(cases))
        extra = sorted(set(cases) - set(wanted))
        raise BenchError(f"the selection ran {len(cases)} cases, missing {missing or 'none'}, extra {extra or 'none'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="run folder of a design run; sign-off gives $SIGNOFF_DIR")
    parser.add_argument("--map", help="band map of a design run in place of model/band_map_tt.json")
    parser.add_argument("--drift", help="drift and pushing of a design run in place of model/core_drift.json")
    parser.add_argument("--cases", choices=["all", "search"], default="all",
                        help="search runs the band search's cases alone and exits non-zero when one fails")
    args = parser.parse_args()
    run_dir = Path(args.run or os.environ.get("SIGNOFF_DIR") or "build/run/logic").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    search = args.cases == "search"
    try:
        map_path = Path(args.map).resolve() if args.map else MAP_FILE
        drift_path = Path(args.drift).resolve() if args.drift else DRIFT_FILE
        label = map_label(map_path)
        drift_label = map_label(drift_path, "core drift")
        library = build_firmware(run_dir)
        xml, records_path = simulate(run_dir, library, map_path, drift_path, SEARCH_CASES if search else None)
        cases, failed, records, unknowns = read_results(xml, records_path, reset_count=not search)
        if search:
            check_selection(cases, SEARCH_CASES)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for item in records:
        print(f"# {json.dumps(item)}")
    for name, message in failed:
        print(f"# failed: {name}: {message.splitlines()[0] if message else 'no message'}")
    print(f"# band map: {label}")
    print(f"# core drift: {drift_label}")
    print(f"# cases run: {', '.join(cases)} (RTL in Icarus, plant from the model)")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(cases)}")
    if search:
        if failed:
            print(f"search cases failed: {', '.join(name for name, _ in failed)}")
            return 1
        return 0
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
