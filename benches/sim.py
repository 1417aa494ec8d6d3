"""ngspice runs for the command benches: inputs from sign-off or from a design corner, one run at a time."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "pfd", "cp", "lpf", "vco_core", "coil", "div2_cml", "cml2cmos", "div16_tspc", "div2_clk", "vtune_mon"]
# drawn cells: design runs take the extraction that sign-off simulates (make extracted)
EXTRACTED = {"vco_core": ROOT / "build" / "extracted" / "vco_core_sim.spice"}
FAILED = re.compile(r"aborted|Timestep too small|IC on non-existent node|^Error|^ERROR|error:|"
                    r"Unable to open|no such command|Too (few|many) parameters|could not find", re.M)


class SimError(Exception):
    pass


class Inputs:
    """Where a bench runs and what it simulates: run folder, model header, cell netlist, supply, corner."""

    def __init__(self, run_dir, header, netlist, vdd, corner):
        self.run_dir = Path(run_dir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.corner = corner
        if not self.header.is_file():
            raise SimError(f"no model header at {self.header}")
        if not self.netlist.is_file():
            raise SimError(f"no cell netlist at {self.netlist}")
        if not 0.9 < self.vdd < 1.5:
            raise SimError(f"supply of {self.vdd} V is not a corner of this design")
        found = re.search(r"^\.temp\s+(\S+)", self.header.read_text(), re.M)
        if not found:
            raise SimError(f"{self.header} sets no temperature")
        self.temp = float(found[1])

    def mismatch_header(self, seed):
        """A copy of the header with the kit's mismatch sections and a fixed seed."""
        text = self.header.read_text()
        lines = []
        for line in text.splitlines():
            words = line.split()
            if line.lower().startswith(".lib") and len(words) == 3 and not words[2].startswith("dio_") \
                    and not words[2].endswith("_mismatch"):
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
            if line.lower().startswith(".option seed"):
                line = re.sub(r"seed=\d+", f"seed={seed}", line)
            lines.append(line)
        if not any("_mismatch" in line for line in lines):
            raise SimError("the header has no model section that takes mismatch")
        path = self.run_dir / f"header_mismatch_{seed}.spice"
        path.write_text("\n".join(lines) + "\n")
        return path


def from_signoff(name):
    try:
        return Inputs(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      os.environ["SIGNOFF_VDD"], os.environ.get("SIGNOFF_CORNER", "?"))
    except KeyError as missing:
        raise SimError(f"{name}: {missing} is not set; give --corner for a design run") from None


def from_corner(name, corner, run_dir=None, cells=CELLS):
    """Design run outside sign-off: the corner's header from the locked limits and the cells in one file."""
    run_dir = Path(run_dir or ROOT / "build" / "run" / name / corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "corner.py"), corner], capture_output=True, text=True)
    if done.returncode != 0:
        raise SimError(done.stderr.strip())
    header.write_text(done.stdout)
    netlist = run_dir / "cells.spice"
    netlist.write_text("\n".join(cell_netlist(cell).read_text() for cell in cells))
    subprocess.run(["bash", str(ROOT / "benches" / "spiceinit.sh"), str(run_dir)], check=True)
    os.environ["SPICE_USERINIT_DIR"] = str(run_dir)
    vdd = float(re.search(r"\.param vdd=(\S+)", done.stdout)[1])
    return Inputs(run_dir, header, netlist, vdd, corner)


def netlist_text(netlist, depth=2):
    """A netlist's text with the files it includes, so that a wrapper is judged by what it pulls in."""
    path = Path(netlist)
    text = path.read_text()
    if depth == 0:
        return text
    included = re.findall(r"^\s*\.include\s+(\S+)", text, re.M | re.I)
    parts = [text]
    for name in included:
        target = Path(name.strip("'\""))
        target = target if target.is_absolute() else path.parent / target
        if not target.is_file():
            raise SimError(f"{path} includes {name}, which is not there")
        parts.append(netlist_text(target, depth - 1))
    return "\n".join(parts)


def kind(netlist):
    """What a netlist holds, for the logs: the drawn core as extracted, or every block as drawn in cells/."""
    text = netlist_text(netlist)
    if re.search(r"^\s*\.subckt\s+vco_core\s", text, re.M | re.I) is None:
        return "schematic"
    return "schematic" if re.search(r"^\s*\.subckt\s+vco_core_pair\s", text, re.M | re.I) else \
        "schematic, vco_core extracted"


def cell_netlist(cell):
    if cell not in EXTRACTED:
        return ROOT / "cells" / f"{cell}.sp"
    if not EXTRACTED[cell].is_file():
        raise SimError(f"no extracted {cell} at {EXTRACTED[cell]}: run make extracted")
    return EXTRACTED[cell]


def ngspice(deck_text, name, run_dir, outputs=()):
    """Run one deck in batch mode; any error line, a missing output or a non-zero exit fails the bench.

    The process is reaped with wait4 for its own CPU time: os.times() would add every child that ends
    meanwhile, which counts the others in once runs overlap."""
    run_dir = Path(run_dir)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    for output in outputs:
        (run_dir / output).unlink(missing_ok=True)
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)    # reaped, so Popen does not wait again
        out.seek(0)
        err.seek(0)
        text = out.read() + err.read()
    (run_dir / f"{name}.log").write_text(text)
    cpu = usage.ru_utime + usage.ru_stime
    bad = FAILED.search(text)
    missing = [output for output in outputs if not (run_dir / output).exists()]
    if process.returncode != 0 or bad or missing:
        reason = bad.group(0) if bad else f"missing {missing}" if missing else f"exit {process.returncode}"
        raise SimError(f"ngspice failed in {name} ({reason}): see {run_dir / (name + '.log')}")
    return text, cpu


def echoed(text, name):
    """A value that a deck printed as 'name = number'; absent or unparsed is an error."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise SimError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimError(f"{name} = {found[-1]} is not a number") from None
