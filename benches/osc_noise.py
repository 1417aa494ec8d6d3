#!/usr/bin/env python3
"""Oscillator phase-noise estimate: the impulse sensitivity function from charge kicks, and .noise at the cycle's bias points."""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "vco_core", "coil", "div2_cml"]
BOLTZMANN = 1.380649e-23

KICKS = 24                      # kick phases in one run
KICK_SPACING = 4                # whole cycles between kicks, plus a golden-ratio fraction
GOLDEN = 0.6180339887
KICK_CHARGE = 2e-15             # even kicks +q, odd kicks -2q, for the linearity check
KICK_WIDTH = 2e-12
KICK_SETTLE = 1.5               # cycles after a kick left out of the phase fit
DRIFT_ORDER = 4                 # of the slow phase drift fitted under the kicks' steps
STEPS_PER_CYCLE = 200
PRE_IC = 0.4                    # differential .ic of the pre-run, V
SETTLE_CYCLES = 24              # from the operating point to the first kick
INSTANTS = 16                   # bias points of the cycle for .noise
SENSE_OHM = 1e-3                # noiseless sense resistors of the held tank nodes
SWING_MIN = 0.03                # a node that swings more than this is held at its instant's voltage
HOLD_OHM = (2e3, 1e6)           # ... when its DC resistance lies in this range, by a noiseless current
QUIET_CYCLES = 5                # after the last kick's settling window, for the bias points
FM_VTUNE_STEP = 0.01
FM_STEP_V = 0.01                # DC shift aimed at on each varactor control group, downwards
FM_CT_AMPS = 100e-6             # DC current into the centre tap
FM_SETTLE_CYCLES = 16           # static runs: from the operating point to the first counted cycle
FM_COUNT_CYCLES = 8
FM_STEPS_PER_CYCLE = 100
GAIN_TOLERANCE = 0.10           # the varactor groups' gains together against vtune's

# pins driven by the bench through the logic's output resistance
LOGIC_OHM = "1k"


class NoiseError(Exception):
    pass


def log(text):
    print(f"# {text}", flush=True)


# ---- NETLIST ----

@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Leaf:
    path: str                   # flattened instance name, lower case (xvco.xpair3.xmp)
    model: str
    nets: list                  # flattened nets in terminal order


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(text):
    """Subcircuits of a SPICE file by lower-case name, with their element lines split into tokens."""
    subckts = {}
    current = None
    for line in _logical_lines(text.lower()):
        line = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), line)
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise NoiseError(f"netlist: .subckt {tokens[1]} opens inside {current.name}")
            ports = [t for t in tokens[2:] if "=" not in t]
            current = Subckt(tokens[1], ports)
        elif tokens[0] == ".ends":
            if current is None:
                raise NoiseError("netlist: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None and not tokens[0].startswith("."):
            current.elements.append(tokens)
    if current is not None:
        raise NoiseError(f"netlist: .subckt {current.name} is never closed")
    return subckts


NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "d": 2, "b": 2}


def element_nets(tokens):
    """Nets and model of one element line: ('x...' instances end their nets at the first parameter)."""
    kind = tokens[0][0]
    if kind == "x":
        plain = [t for t in tokens[1:] if "=" not in t]
        if len(plain) < 2:
            raise NoiseError(f"netlist: instance {tokens[0]} names no subcircuit")
        return plain[:-1], plain[-1]
    count = NODE_COUNT.get(kind, 2)
    return tokens[1:1 + count], kind


def flatten(subckts, instances, prefix=""):
    """Leaves under top-level instances: kit devices (subcircuits not in the netlist) and primitives."""
    leaves = []
    for name, nets, model in instances:
        path = f"{prefix}{name}"
        if model in subckts:
            sub = subckts[model]
            if len(nets) != len(sub.ports):
                raise NoiseError(f"netlist: {path} gives {len(nets)} nets to {model}, which has {len(sub.ports)} ports")
            mapping = dict(zip(sub.ports, nets))
            children = []
            for tokens in sub.elements:
                child_nets, child_model = element_nets(tokens)
                flat = [mapping.get(n, n if n == "0" else f"{path}.{n}") for n in child_nets]
                children.append((tokens[0], flat, child_model))
            leaves += flatten(subckts, children, prefix=f"{path}.")
        else:
            leaves.append(Leaf(path, model, list(nets)))
    return leaves


def is_mos(leaf):
    return "mos" in leaf.model and len(leaf.nets) >= 4


# ---- DEVICE GROUPS ----

CORE_OTHER = "core other"


def is_capacitor(leaf):
    """Capacitors carry no DC and join no two nets into one group: wire loads, extracted C and MIM."""
    return leaf.model in ("c", "cparasitic") or leaf.model.startswith("cap")


def _reach(seeds, pool, stop):
    """Leaves of pool that the seed nets reach through non-capacitor leaves, without passing a net in stop."""
    nets = set(seeds)
    found = set()
    grew = True
    while grew:
        grew = False
        for leaf in pool:
            if leaf.path in found or is_capacitor(leaf) or not nets & set(leaf.nets):
                continue
            found.add(leaf.path)
            for net in leaf.nets:
                if net not in stop and net not in nets:
                    nets.add(net)
                    grew = True
    return found


def device_groups(leaves, core, ports, mask, held):
    """Source group of every leaf: the array pairs, varactor network, bank, tail, and the rest.

    Groups inside the core come from connectivity alone, so a flat extracted netlist groups as the
    schematic does. An array pair is what its mask pin reaches without crossing a port of the core.
    A pMOS well is a supply, so the gate rail that the pairs' drivers share joins no two pairs; the
    rail is what the wells of the pairs' drivers reach. The varactor, bank and tail groups are what
    their pins reach in the same way. A capacitor joins the group of the first net it shares with a
    grouped device; a leaf placed nowhere is core other."""
    groups = {}
    core_leaves = [leaf for leaf in leaves if leaf.path.startswith(core + ".")]
    port_nets = set(ports.values()) | {"0"}
    wells = {leaf.nets[3] for leaf in core_leaves if is_mos(leaf) and "pmos" in leaf.model} - port_nets

    for leaf in leaves:
        if not leaf.path.startswith(core + "."):
            top = leaf.path.split(".")[0]
            groups[leaf.path] = {"xcoil": "coil", "xdiv": "divider load", "xbias": "bias cell"}.get(top, "bench")

    # array pairs: a leaf reached from two mask pins belongs to neither
    owners = {}
    for k in range(16):
        if f"m{k}" in ports:
            for path in _reach({ports[f"m{k}"]}, core_leaves, port_nets | wells):
                owners.setdefault(path, []).append(k)
    for path, pins in owners.items():
        if len(pins) == 1:
            groups[path] = f"pair {pins[0]}" if (mask >> pins[0]) & 1 else "disabled pairs"
    driver_wells = {net for leaf in core_leaves if leaf.path in groups and is_mos(leaf)
                    for net in leaf.nets[3:4]} & wells

    remaining = [leaf for leaf in core_leaves if leaf.path not in groups]
    rails = {"0", ports.get("vdd"), ports.get("tank_p"), ports.get("tank_n"), ports.get("ct")}
    stop = port_nets | rails

    def place(paths, group):
        for path in paths:
            groups.setdefault(path, group)

    tank = {ports.get("tank_p"), ports.get("tank_n")}
    cross = [leaf for leaf in remaining if is_mos(leaf) and leaf.nets[1] in tank
             and ({leaf.nets[0], leaf.nets[2]} & tank) - {leaf.nets[1]}]
    place([leaf.path for leaf in cross], "fixed cross pair")
    seeds = {net for leaf in cross for net in leaf.nets[:1] + leaf.nets[2:]} - stop
    place(_reach(seeds, [leaf for leaf in remaining if leaf.path not in groups], stop), "fixed cross pair")
    varactors = [leaf for leaf in remaining if is_mos(leaf) and leaf.nets[0] == leaf.nets[2]
                 and leaf.path not in groups]
    seeds = {net for leaf in varactors for net in leaf.nets[:3] if net not in held} - rails
    place([leaf.path for leaf in varactors], "varactor and bias")
    place(_reach(seeds, [leaf for leaf in remaining if leaf.path not in groups], stop), "varactor and bias")
    place(_reach(driver_wells, [leaf for leaf in remaining if leaf.path not in groups], stop), "gate rail")
    place(_reach({ports[p] for p in ports if re.fullmatch(r"b\d+", p)},
                 [leaf for leaf in remaining if leaf.path not in groups], stop), "bank switches")
    place(_reach({ports[p] for p in ("ib_vco", "vco_en") if p in ports},
                 [leaf for leaf in remaining if leaf.path not in groups], stop), "tail and enable")

    # capacitors, by the group of a device on one of their nets; a pair's devices name their wells last
    owner_of_net = {}
    for leaf in core_leaves:
        if leaf.path in groups and not is_capacitor(leaf):
            for net in leaf.nets:
                if net not in stop and (net not in wells or leaf.path not in owners):
                    owner_of_net.setdefault(net, groups[leaf.path])
    for leaf in core_leaves:
        if leaf.path not in groups and is_capacitor(leaf):
            named = [owner_of_net[net] for net in leaf.nets if net in owner_of_net]
            if named:
                groups[leaf.path] = named[0]
    for leaf in core_leaves:
        groups.setdefault(leaf.path, CORE_OTHER)
    return groups


def ungrouped(leaves, groups):
    """Leaves of the core other group that make noise: plain capacitors make none and are left out."""
    silent = {leaf.path for leaf in leaves if leaf.model in ("c", "cparasitic")}
    return sorted(path for path, group in groups.items() if group == CORE_OTHER and path not in silent)


def varactor_controls(leaves, core, fixed):
    """Nets that set a varactor's capacitance other than the tank and the bench-driven pins."""
    nets = []
    for leaf in leaves:
        if leaf.path.startswith(core + ".") and is_mos(leaf) and leaf.nets[0] == leaf.nets[2]:
            for net in (leaf.nets[1], leaf.nets[0]):
                if net not in fixed and net not in nets:
                    nets.append(net)
    return nets


# ---- BENCH DECK ----

@dataclass
class Bench:
    header: Path
    netlist: Path
    vdd: float
    band: int
    vtune: float
    mask: int
    subckts: dict
    leaves: list
    core_ports: dict
    driven: set
    nodeset: str = ""
    tag: str = ""               # prefix of the run's file names, so two estimates share a folder


def build_bench(header, netlist, vdd, band, vtune, mask, tag=""):
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseError(f"no such file: {path}")
    subckts = parse_netlist(netlist.read_text())
    missing = [c for c in CELLS if c not in subckts]
    if missing:
        raise NoiseError(f"netlist {netlist} holds no subcircuit {', '.join(missing)}")
    if not (0 <= mask < 1 << 16) or mask == 0:
        raise NoiseError(f"mask {mask:#x} is not a 16-bit mask with an enabled pair")
    if not 0 <= band < 16:
        raise NoiseError(f"band code {band} is outside 0 to 15")

    core = subckts["vco_core"]
    core_ports = {p: p for p in core.ports}
    core_ports.update({"vss": "0"})
    bias_ports = {p: p for p in subckts["bias"].ports}
    bias_ports.update({"vss": "0"})
    driven = {"vdd", "0", "vtune", "vco_en", "en", "icp0", "icp1"} | {f"b{k}" for k in range(4)} \
        | {f"m{k}" for k in range(16)}
    instances = [
        ("xbias", [bias_ports[p] for p in subckts["bias"].ports], "bias"),
        ("xvco", [core_ports[p] for p in core.ports], "vco_core"),
        ("xcoil", ["vdd", "0", "tank_p", "tank_n", "ct"], "coil"),
        ("xdiv", ["vdd", "0", "tank_p", "tank_n", "ib_cml", "ip", "in", "qp", "qn"], "div2_cml"),
    ]
    leaves = flatten(subckts, instances)
    return Bench(header, netlist, vdd, band, vtune, mask, subckts, leaves,
                 {p: core_ports[p] for p in core.ports}, driven, tag=tag)


def bench_lines(bench, extra=(), vtune_wave=None):
    vdd = bench.vdd
    levels = {f"b{k}": vdd * ((bench.band >> k) & 1) for k in range(4)}
    levels.update({f"m{k}": vdd * ((bench.mask >> k) & 1) for k in range(16)})
    levels.update({"en": vdd, "vco_en": vdd, "icp0": vdd, "icp1": 0.0})
    lines = [
        f".include {bench.header}",
        f".include {bench.netlist}",
        f"vsup vdd 0 {vdd}",
        f"vtune vtune 0 {vtune_wave or bench.vtune}",
    ]
    # logic levels through their output resistance, kept noiseless: the logic's own noise is not the core's
    for name, value in levels.items():
        lines += [f"v{name} {name}_s 0 {value}", f"r{name} {name}_s {name} {LOGIC_OHM} noisy=0"]
    bias = bench.subckts["bias"]
    core = bench.subckts["vco_core"]
    lines += [
        "xbias " + " ".join("0" if p == "vss" else p for p in bias.ports) + " bias",
        "xvco " + " ".join("0" if p == "vss" else p for p in core.ports) + " vco_core",
        "xcoil vdd 0 tank_p tank_n ct coil",
        "xdiv vdd 0 tank_p tank_n ib_cml ip in qp qn div2_cml",
        "* lane buffer inputs, and the bias pins of the blocks left out",
        "xwip ip 0 cparasitic c=18f", "xwin in 0 cparasitic c=18f",
        "xwqp qp 0 cparasitic c=18f", "xwqn qn 0 cparasitic c=18f",
    ]
    for pin, (w, l) in {"ib_cp": ("2u", "0.5u"), "ib_buf": ("1u", "1u"), "ib_mon": ("2u", "0.5u")}.items():
        if pin in bias.ports and pin not in core.ports:
            lines.append(f"xload{pin} {pin} {pin} 0 0 sg13_lv_nmos w={w} l={l}")
    lines += list(extra)
    if bench.nodeset:
        # every later operating point starts from the first one, so the bias cell's start-up needs no gmin stepping
        lines.append(bench.nodeset)
    return lines


# ---- NGSPICE ----

def ngspice(run_dir, name, lines):
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text(f"* {name}\n" + "\n".join(lines) + "\n.end\n")
    # reaped with wait4 for the process's own CPU time, since os.times() would count in the other
    # estimate's runs that end meanwhile
    # Standard error goes to a file of its own: ngspice writes it unbuffered, and in one file with the
    # buffered standard output its notes split printed values' lines.
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        text, notes = out.read(), err.read()
    (Path(run_dir) / f"{name}.log").write_text(text)
    (Path(run_dir) / f"{name}.err").write_text(notes)
    cpu = usage.ru_utime + usage.ru_stime
    bad = [line for line in (text + "\n" + notes).splitlines() if re.search(
        r"aborted|Timestep too small|no such vector|Error:|could not find|unknown subckt", line, re.I)]
    if process.returncode != 0 or bad:
        raise NoiseError(f"ngspice failed in {name}: {bad[0] if bad else 'exit ' + str(process.returncode)}; "
                         f"see {Path(run_dir) / (name + '.log')} and .err")
    return text, cpu


def print_values(text):
    """name = value lines of ngspice print output, in order; repeated names keep every value."""
    values = []
    for line in text.splitlines():
        if line.startswith("Doing analysis"):
            continue
        match = re.match(r"^\s*(\S.*?)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if match:
            values.append((match.group(1).lower(), float(match.group(2))))
    return values


def read_raw(path):
    """Real vectors of an ngspice binary raw file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not a binary raw file")
    head = data[:marker].decode("latin-1").splitlines()
    try:
        variables = int(next(line for line in head if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in head if line.startswith("No. Points")).split(":")[1])
        start = head.index("Variables:") + 1
    except (StopIteration, ValueError) as error:
        raise NoiseError(f"{path} has no usable header") from error
    names = [head[start + k].split()[1].lower() for k in range(variables)]
    body = np.frombuffer(data, dtype=np.float64, offset=marker + 8)
    if body.size < variables * points:
        raise NoiseError(f"{path} is cut short")
    table = body[:variables * points].reshape(points, variables)
    return {name: table[:, k].copy() for k, name in enumerate(names)}


def node_key(net):
    return f"v({net})"


# ---- IMPULSE SENSITIVITY ----

def edge_times(t, v):
    """Rising and falling zero crossings, merged in time order, with 0 for a rise and 1 for a fall."""
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    times = np.concatenate([rises, falls])
    kinds = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    order = np.argsort(times)
    return times[order], kinds[order]


def phase_steps(t, v, kick_times, period_guess, settle=KICK_SETTLE):
    """Phase step of each kick in rad (positive when the kick advances the oscillator) and its phase.

    One least-squares fit of every crossing outside the kicks' settling windows to a common
    start, period, slow drift and rise-to-fall offset, with one time shift for each kick.
    No unkicked reference run is needed."""
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size == 0:
        raise NoiseError("no kicks to measure")
    times, kinds = edge_times(t, v)
    if times.size < 8:
        raise NoiseError("too few zero crossings to fit a phase")
    first_rise = int(np.argmax(kinds == 0))
    times, kinds = times[first_rise:], kinds[first_rise:]
    if np.any(np.diff(kinds) == 0):
        raise NoiseError("zero crossings do not alternate: the waveform is not a clean oscillation")
    if times[0] > kick_times[0] - 2 * period_guess:
        raise NoiseError("fewer than two cycles before the first kick")
    if times[-1] < kick_times[-1] + (settle + 1) * period_guess:
        raise NoiseError("the waveform ends before the last kick has settled")
    half_cycles = np.arange(times.size) / 2.0

    keep = np.ones(times.size, dtype=bool)
    for t_kick in kick_times:
        keep &= ~((times > t_kick - KICK_WIDTH) & (times < t_kick + settle * period_guess))
    keep &= (times > kick_times[0] - 6 * period_guess) & (times < kick_times[-1] + (settle + 3) * period_guess)
    rows = np.nonzero(keep)[0]
    ends = np.append(kick_times[1:], np.inf)
    for k, (t_kick, t_next) in enumerate(zip(kick_times, ends)):
        if np.sum((times[rows] > t_kick) & (times[rows] < t_next)) < 2:
            raise NoiseError(f"fewer than two crossings settle between kick {k} and the next")
    cycles = half_cycles[rows] - half_cycles[rows].mean()
    scale = max(np.ptp(cycles), 1.0)
    first_kick = DRIFT_ORDER + 2
    design = np.zeros((rows.size, first_kick + kick_times.size))
    design[:, 0] = 1.0
    design[:, 1] = cycles
    for power in range(2, DRIFT_ORDER + 1):
        design[:, power] = (cycles / scale) ** power
    design[:, DRIFT_ORDER + 1] = kinds[rows]
    for k, t_kick in enumerate(kick_times):
        design[:, first_kick + k] = -(times[rows] > t_kick).astype(float)
    solution, *_ = np.linalg.lstsq(design, times[rows], rcond=None)
    period = solution[1]
    shifts = solution[first_kick:]
    residual = times[rows] - design @ solution
    steps = 2 * math.pi * shifts / period

    # phase of each kick from the last rising crossing before it
    rise_times = times[kinds == 0]
    theta = np.empty(kick_times.size)
    for k, t_kick in enumerate(kick_times):
        last = rise_times[rise_times < t_kick]
        if last.size == 0:
            raise NoiseError(f"no rising crossing before kick {k}")
        theta[k] = 2 * math.pi * (t_kick - last[-1]) / period
    return steps, np.mod(theta, 2 * math.pi), period, float(np.sqrt(np.mean(residual ** 2)))


def isf_fit(theta, charges, steps, harmonics):
    """Sensitivity fit in rad/C: steps = offset + charge * fourier(theta), and the common offset in rad.

    The offset takes up any phase step that does not scale with the kick (numerical or from settling);
    it is separable because the kicks carry charges of both signs."""
    theta, charges, steps = (np.asarray(a, dtype=float) for a in (theta, charges, steps))
    if not (theta.shape == charges.shape == steps.shape) or theta.size < 2 * harmonics + 3:
        raise NoiseError(f"{theta.size} kicks cannot carry {harmonics} harmonics")
    if np.all(charges > 0) or np.all(charges < 0):
        raise NoiseError("kicks of one sign cannot separate the offset")
    unit = np.max(np.abs(charges))
    design = np.column_stack([np.ones_like(theta), (charges / unit)[:, None] * _fourier_basis(theta, harmonics)])
    solution, *_ = np.linalg.lstsq(design, steps, rcond=None)
    return solution[1:] / unit, float(solution[0])


def fourier_fit(theta, values, harmonics):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a periodic least-squares fit."""
    theta = np.asarray(theta, dtype=float)
    values = np.asarray(values, dtype=float)
    if theta.size < 2 * harmonics + 2:
        raise NoiseError(f"{theta.size} points cannot carry {harmonics} harmonics")
    solution, *_ = np.linalg.lstsq(_fourier_basis(theta, harmonics), values, rcond=None)
    return solution


def _fourier_basis(theta, harmonics):
    columns = [np.ones_like(theta)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * theta), np.sin(n * theta)]
    return np.column_stack(columns)


def fourier_eval(coefficients, theta):
    harmonics = (len(coefficients) - 1) // 2
    return _fourier_basis(np.asarray(theta, dtype=float), harmonics) @ coefficients


def isf_linearity(theta, charges, sensitivity, coefficients):
    """Gain of the larger kicks' sensitivity over the smaller kicks', both scaled onto the common fit, less one."""
    shape = fourier_eval(coefficients, theta)
    small = np.abs(charges) == np.min(np.abs(charges))
    if np.all(small) or not np.any(small):
        raise NoiseError("the kicks carry one size only")
    gain = [float(np.dot(sensitivity[mask], shape[mask]) / np.dot(shape[mask], shape[mask])) for mask in (small, ~small)]
    return gain[1] / gain[0] - 1.0


def isf_figures(coefficients):
    """Gamma_rms, Gamma_dc and the charge per radian of a sensitivity fit in rad/C."""
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    sensitivity = fourier_eval(coefficients, grid)
    if not np.all(np.isfinite(sensitivity)) or np.max(np.abs(sensitivity)) == 0:
        raise NoiseError("the sensitivity fit is zero or not finite")
    qmax = 1.0 / np.max(np.abs(sensitivity))
    return {"gamma_rms": float(np.sqrt(np.mean(sensitivity ** 2)) * qmax),
            "gamma_dc": float(np.mean(sensitivity) * qmax), "qmax_c": float(qmax)}


# ---- COMBINATION ----

def phase_noise_parts(sensitivity, s_carrier, s_offset, s_common, k_common, s_fm, offset_hz):
    """Single-sideband phase noise of one source, by part, in 1/Hz.

    sensitivity: differential ISF in rad/C at each instant; s_carrier, s_offset: the source's
    differential current PSD (A^2/Hz) at each instant near the carrier and at the offset;
    s_common: its common-mode current PSD at the offset, with k_common in rad/s per A;
    s_fm: its PSD of frequency deviation (rad/s)^2/Hz through the varactor controls."""
    arrays = [np.asarray(a, dtype=float) for a in (sensitivity, s_carrier, s_offset, s_common, s_fm)]
    size = arrays[0].size
    if size == 0 or any(a.shape != (size,) for a in arrays):
        raise NoiseError("instant arrays differ in length or are empty")
    if any(not np.all(np.isfinite(a)) for a in arrays) or any(np.any(a < 0) for a in arrays[1:]):
        raise NoiseError("a noise density is negative or not finite")
    if offset_hz <= 0:
        raise NoiseError("offset must be positive")
    gamma, carrier, offset, common, fm = arrays
    omega = 2 * math.pi * offset_hz
    baseband = np.maximum(offset - carrier, 0.0)
    return {
        "white": float(np.mean(gamma ** 2 * carrier)) / (2 * omega ** 2),
        "baseband": float(np.mean(gamma * np.sqrt(baseband))) ** 2 / (2 * omega ** 2),
        "common": k_common ** 2 * float(np.mean(np.sqrt(common))) ** 2 / (2 * omega ** 2),
        "varactor": float(np.mean(np.sqrt(fm))) ** 2 / (2 * omega ** 2),
    }


def dbc(value):
    return 10 * math.log10(value) if value > 0 else -math.inf


# ---- FREQUENCY SENSITIVITY ----

def cycle_means(t, wave, nodes, first, count):
    """Frequency and mean node voltages of count cycles from the first-th rising crossing on."""
    rises = measure.crossings(t, wave, 0.0, "rise")
    if rises.size < first + count + 1:
        raise NoiseError(f"a static run has {rises.size} rising crossings, fewer than the {first + count + 1} it needs")
    rises = rises[first:first + count + 1]
    starts, ends = rises[:-1], rises[1:]
    means = {}
    for name, values in nodes.items():
        cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(t))])
        means[name] = (np.interp(ends, t, cumulative) - np.interp(starts, t, cumulative)) / (ends - starts)
    return 1.0 / (ends - starts), means


def static_shift(reference, run, groups, controls):
    """Angular frequency shift of a static run against the reference, and each control group's mean
    voltage shift, both taken cycle by cycle and averaged, so the start-up they share cancels."""
    (f_ref, v_ref), (f_run, v_run) = reference, run
    if f_ref.shape != f_run.shape:
        raise NoiseError("static runs counted different numbers of cycles")
    omega = 2 * math.pi * float(np.mean(f_run - f_ref))
    wells = np.array([np.mean([np.mean(v_run[controls[k]] - v_ref[controls[k]]) for k in members])
                      for members in groups])
    return omega, wells


def fm_gains(shifts, vtune_step, ct_amps):
    """Gains in rad/s per unit of each control group (g0, g1, ...), of vtune and of the centre-tap current.

    shifts[case] = (angular frequency shift, control groups' voltage shifts) of the static runs g0, g1, ...,
    vtune and ct. A group's current moves the other groups' taps too, so the group gains solve the
    whole set, and vtune's and the centre tap's gains are what remains once the wells' part is taken off."""
    names = sorted((case for case in shifts if re.fullmatch(r"g\d+", case)), key=lambda case: int(case[1:]))
    if names != [f"g{g}" for g in range(len(names))] or not names:
        raise NoiseError(f"static runs {sorted(shifts)} do not hold one run for each control group")
    for case in names + ["vtune", "ct"]:
        if case not in shifts:
            raise NoiseError(f"no static run {case}")
        if not np.isfinite(shifts[case][0]) or not np.all(np.isfinite(shifts[case][1])) \
                or len(shifts[case][1]) != len(names):
            raise NoiseError(f"static run {case} gave no usable shift")
    moved = np.array([shifts[case][1] for case in names])
    own = np.diag(moved)
    if np.any(np.abs(own) < 0.25 * FM_STEP_V) or np.linalg.cond(moved) > 100:
        raise NoiseError("the control groups' own shifts are too small or too alike to solve: "
                         + ", ".join(f"{1e3 * v:.2f} mV" for v in own))
    gains = np.linalg.solve(moved, np.array([shifts[case][0] for case in names]))
    result = {case: float(gain) for case, gain in zip(names, gains)}
    result["vtune"] = (shifts["vtune"][0] - float(gains @ shifts["vtune"][1])) / vtune_step
    result["ct"] = (shifts["ct"][0] - float(gains @ shifts["ct"][1])) / ct_amps
    return result


def gain_miss(k_groups, k_vtune, tolerance=GAIN_TOLERANCE):
    """Relative miss of the control groups' gains together against vtune's, which they must cancel.

    A varactor's capacitance follows its gate-to-well voltage, so the wells together move the frequency
    as vtune does with the opposite sign. A miss beyond the tolerance fails the run."""
    k_groups = [float(k) for k in k_groups]
    if not k_groups:
        raise NoiseError("no varactor control group, so the gain check cannot run")
    if not (np.isfinite(k_vtune) and k_vtune > 0 and np.all(np.isfinite(k_groups))):
        raise NoiseError(f"vtune's gain is {k_vtune / (2 * math.pi) / 1e6:.1f} MHz/V, not a rising tuning")
    miss = -sum(k_groups) / k_vtune - 1.0
    if abs(miss) > tolerance:
        raise NoiseError(f"the varactor control groups' gains sum to {sum(k_groups) / (2 * math.pi) / 1e6:.1f} MHz/V "
                         f"against vtune's {k_vtune / (2 * math.pi) / 1e6:.1f} MHz/V, {100 * miss:+.1f}% off, "
                         f"beyond {100 * tolerance:.0f}%")
    return miss


def _fm_runs(run_dir, bench, pre, controls, groups, resistance):
    """Static runs from operating points with a DC shift on each control group, on vtune and on the
    centre tap, and one without; all in one process, from the same .ic and with the same steps."""
    period = pre["period"]
    cases = [("reference", {})]
    for g, members in enumerate(groups):
        # the whole DC response of a member to the group's currents, taps and string included
        shift = np.mean([sum(resistance[k, j] for j in members) for k in members])
        if not shift > 0:
            raise NoiseError(f"control group {g} has no DC resistance to feed")
        # Drawn out of the wells, so the gate-to-well voltage rises as in the vtune run, over the same
        # span: the two secants then sample the same side of a curved tuning characteristic.
        cases.append((f"g{g}", {f"ifm{k}": -FM_STEP_V / shift for k in members}))
    cases += [("vtune", {"vtune": bench.vtune + FM_VTUNE_STEP}), ("ct", {"ifmct": FM_CT_AMPS})]
    rest = {f"ifm{k}": 0.0 for k in range(len(controls))}
    rest.update({"vtune": bench.vtune, "ifmct": 0.0})

    extra = [f"ifm{k} 0 {net} dc 0" for k, net in enumerate(controls)] + ["ifmct 0 ct dc 0"]
    saved = " ".join(node_key(n) for n in ["tank_p", "tank_n"] + controls)
    step = period / FM_STEPS_PER_CYCLE
    t_stop = (FM_SETTLE_CYCLES + FM_COUNT_CYCLES + 2) * period
    lines = bench_lines(bench, extra) + [
        f".ic v(tank_p)={pre['cm'] + pre['ic'] / 2:.4f} v(tank_n)={pre['cm'] - pre['ic'] / 2:.4f}",
        ".option method=trap",
        ".control",
        "set filetype=binary",
        "save " + saved,
    ]
    for case, values in cases:
        lines += [f"alter {source} dc = {value:.6e}" for source, value in values.items()]
        lines += [f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}", f"write {bench.tag}fm_{case}.raw {saved}",
                  "destroy all"]
        lines += [f"alter {source} dc = {rest[source]:.6e}" for source in values]
    lines.append(".endc")
    _, cpu = ngspice(run_dir, f"{bench.tag}fm", lines)

    counted = {}
    for case, _ in cases:
        raw = read_raw(Path(run_dir) / f"{bench.tag}fm_{case}.raw")
        keep = np.append(np.diff(raw["time"]) > 0, True)
        t = raw["time"][keep]
        counted[case] = cycle_means(t, raw["v(tank_p)"][keep] - raw["v(tank_n)"][keep],
                                    {n: raw[node_key(n)][keep] for n in controls}, FM_SETTLE_CYCLES, FM_COUNT_CYCLES)
    shifts = {case: static_shift(counted["reference"], counted[case], groups, controls)
              for case, _ in cases[1:]}
    return fm_gains(shifts, FM_VTUNE_STEP, FM_CT_AMPS), shifts, cpu


# ---- THE ESTIMATE ----

def _swinging_candidates(bench):
    nets = set()
    for leaf in bench.leaves:
        if leaf.path.split(".")[0] in ("xvco", "xcoil", "xdiv"):
            nets.update(leaf.nets)
    nets -= bench.driven | {"tank_p", "tank_n", "ct"}
    return sorted(n for n in nets if not n.startswith("xcoil."))


def _pre_run(run_dir, bench):
    t_stop = 4e-9
    lines = bench_lines(bench) + [
        f".ic v(tank_p)={0.6 + PRE_IC / 2} v(tank_n)={0.6 - PRE_IC / 2}",
        ".option method=trap",
        ".control",
        "op",
        "echo @@ op",
        "print all",
        "echo @@ end",
        "save v(tank_p) v(tank_n) v(ct)",
        f"tran 1p {t_stop:.3e} 0 3p",
        "set filetype=binary",
        f"write {bench.tag}pre.raw v(tank_p) v(tank_n) v(ct)",
        ".endc",
    ]
    text, cpu = ngspice(run_dir, f"{bench.tag}pre", lines)
    try:
        block = text.split("@@ op")[1].split("@@ end")[0]
    except IndexError as error:
        raise NoiseError("pre-run printed no operating point") from error
    nodes = {}
    for name, value in print_values(block):
        if "#" not in name and not name.endswith(".dt") and not name.startswith(("v(", "i(")):
            nodes.setdefault(name, value)
    if "tank_p" not in nodes:
        raise NoiseError("pre-run operating point has no tank_p")
    bench.nodeset = ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in nodes.items())
    raw = read_raw(Path(run_dir) / f"{bench.tag}pre.raw")
    t = raw["time"]
    vd = raw["v(tank_p)"] - raw["v(tank_n)"]
    rises = measure.crossings(t, vd, 0.0, "rise")
    rises = rises[rises > t_stop / 2]
    if rises.size < 6:
        raise NoiseError(f"the oscillator does not run at band {bench.band}, vtune {bench.vtune} V, "
                         f"mask {bench.mask:#06x}")
    late = t > rises[0]
    amp = float(np.max(np.abs(vd[late])))
    first = t < measure.crossings(t, vd, 0.0, "rise")[0]
    # The .ic drives a DC current through the coil, and its energy sets the first swing, so the
    # main run's .ic is scaled to land on the settled swing.
    start = PRE_IC * amp / float(np.max(np.abs(vd[first])))
    return {"period": float(np.mean(np.diff(rises))), "amp": amp, "ic": start,
            "cm": float(np.mean(raw["v(ct)"][late])), "cpu": cpu}


def _dc_probe(run_dir, bench, nets, amps=1e-6):
    """DC transresistance among nets, from one operating point with each net fed 1 uA in turn."""
    sources = [f"iprobe{k} 0 {net} dc 0" for k, net in enumerate(nets)]
    control = [".control", "op", "print " + " ".join(node_key(n) for n in nets)]
    for k in range(len(nets)):
        control += [f"alter iprobe{k} dc = {amps}", "op", "print " + " ".join(node_key(n) for n in nets),
                    f"alter iprobe{k} dc = 0"]
    control.append(".endc")
    text, cpu = ngspice(run_dir, f"{bench.tag}dc_probe", bench_lines(bench, sources) + control)
    values = [v for name, v in print_values(text) if name.startswith("v(")]
    if len(values) != len(nets) * (len(nets) + 1):
        raise NoiseError(f"dc probe printed {len(values)} values, expected {len(nets) * (len(nets) + 1)}")
    table = np.array(values).reshape(len(nets) + 1, len(nets))
    return table[0], (table[1:] - table[0]).T / amps, cpu


def _control_groups(controls, leaves):
    """Varactor control nets fed through a resistor from the same bias net form one group (a p and n gate pair)."""
    keys = []
    for net in controls:
        neighbours = set()
        for leaf in leaves:
            if net in leaf.nets and (leaf.model in ("rppd", "r") or leaf.model.startswith("rp")):
                neighbours.update(n for n in leaf.nets[:2] if n != net)
        keys.append(frozenset(neighbours) or frozenset([net]))
    groups = {}
    for k, key in enumerate(keys):
        groups.setdefault(key, []).append(k)
    return list(groups.values())


def estimate(run_dir, header, netlist, vdd, band, vtune, mask, offset_hz=1e6,
             kicks=KICKS, spacing_cycles=KICK_SPACING, settle_cycles=SETTLE_CYCLES, instants=INSTANTS, tag="",
             fm_from=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    bench = build_bench(header, netlist, vdd, band, vtune, mask, tag)
    cpu_total = 0.0

    # free-running period and swing
    pre = _pre_run(run_dir, bench)
    cpu_total += pre["cpu"]
    period = pre["period"]

    # DC resistance of the varactor controls and of every node that may swing
    controls = varactor_controls(bench.leaves, "xvco", bench.driven | {"tank_p", "tank_n", "ct"})
    candidates = _swinging_candidates(bench)
    probe_nets = controls + [n for n in candidates if n not in controls]
    _, resistance, cpu = _dc_probe(run_dir, bench, probe_nets)
    cpu_total += cpu
    groups = _control_groups(controls, bench.leaves)

    # frequency gains of the varactor controls, vtune and the centre tap, checked before the long run
    # Another mask of the same part may lend its gains (fm_from, an earlier result's "fm"), because the mask
    # moves the array's currents by about a percent and leaves the varactors and the tail alone.
    if fm_from is None:
        gains, shifts, cpu = _fm_runs(run_dir, bench, pre, controls, groups, resistance)
        cpu_total += cpu
    else:
        if fm_from["controls"] != controls or fm_from["vdd"] != vdd or fm_from["band"] != band \
                or fm_from["vtune"] != vtune or fm_from["header"] != Path(header).read_text():
            raise NoiseError("lent frequency gains come from another part, band or bias point")
        gains, shifts = dict(fm_from["gains"]), fm_from["shifts"]
    fm = {"gains": dict(gains), "shifts": shifts, "controls": list(controls), "vdd": vdd, "band": band,
          "vtune": vtune, "header": Path(header).read_text(), "mask": mask}
    k_common = gains.pop("ct")
    k_vtune = gains.pop("vtune")
    miss = gain_miss(gains.values(), k_vtune)

    # main run: settle, kicks, and quiet cycles for the bias points
    step = period / STEPS_PER_CYCLE
    t_first = settle_cycles * period
    spacing = (spacing_cycles + GOLDEN) * period
    kick_times = t_first + spacing * np.arange(kicks)
    charges = np.where(np.arange(kicks) % 2 == 0, KICK_CHARGE, -2 * KICK_CHARGE)
    points = ["0 0"]
    for t_kick, charge in zip(kick_times, charges):
        peak = 2 * charge / KICK_WIDTH
        points += [f"{t_kick - KICK_WIDTH / 2:.6e} 0", f"{t_kick:.6e} {peak:.6e}", f"{t_kick + KICK_WIDTH / 2:.6e} 0"]
    t_stop = kick_times[-1] + (KICK_SETTLE + QUIET_CYCLES) * period
    extra = ["ikick tank_n tank_p pwl(" + " ".join(points) + ")"]
    saved = ["tank_p", "tank_n", "ct"] + probe_nets
    lines = bench_lines(bench, extra) + [
        f".ic v(tank_p)={pre['cm'] + pre['ic'] / 2:.4f} v(tank_n)={pre['cm'] - pre['ic'] / 2:.4f}",
        ".option method=trap",
        ".control",
        "save " + " ".join(node_key(n) for n in saved),
        f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}",
        "set filetype=binary",
        f"write {bench.tag}main.raw " + " ".join(node_key(n) for n in saved),
        ".endc",
    ]
    _, cpu = ngspice(run_dir, f"{bench.tag}main", lines)
    cpu_total += cpu
    raw = read_raw(run_dir / f"{bench.tag}main.raw")
    t = raw["time"]
    keep = np.append(np.diff(t) > 0, True)
    raw = {name: values[keep] for name, values in raw.items()}
    t = raw["time"]
    vd = raw["v(tank_p)"] - raw["v(tank_n)"]
    main_steps = int(t.size)

    # impulse sensitivity
    steps, theta, period, fit_residual = phase_steps(t, vd, kick_times, period)
    harmonics = min(6, (kicks - 3) // 4)
    fit, offset_rad = isf_fit(theta, charges, steps, harmonics)
    sensitivity = (steps - offset_rad) / charges
    linearity = isf_linearity(theta, charges, sensitivity, fit)
    figures = isf_figures(fit)
    model = offset_rad + charges * fourier_eval(fit, theta)
    scatter = float(np.sqrt(np.mean((steps - model) ** 2) / np.mean((steps - offset_rad) ** 2)))

    # bias points of the last whole cycle, after the last kick has settled
    rises = measure.crossings(t, vd, 0.0, "rise")
    quiet = rises[rises < t_stop - 1.2 * period]
    if quiet.size == 0 or quiet[-1] < kick_times[-1] + (KICK_SETTLE + 1) * period:
        raise NoiseError("no quiet cycle after the kicks")
    start = quiet[-1]
    times_held = start + period * np.arange(instants) / instants
    theta_instants = 2 * math.pi * np.arange(instants) / instants
    # the instants are phases from the same rising crossing the kicks are measured from
    held_p = np.interp(times_held, t, raw["v(tank_p)"])
    held_n = np.interp(times_held, t, raw["v(tank_n)"])
    held_ct = np.interp(times_held, t, raw["v(ct)"])
    target = {n: np.interp(times_held, t, raw[node_key(n)]) for n in probe_nets}
    cycle = (t >= start) & (t <= start + period)
    index = {n: k for k, n in enumerate(probe_nets)}
    corrected = [n for n in probe_nets
                 if np.ptp(raw[node_key(n)][cycle]) > SWING_MIN and HOLD_OHM[0] < resistance[index[n], index[n]] < HOLD_OHM[1]]

    noise, residual_v, cpu = _noise_runs(run_dir, bench, corrected, target, resistance, index,
                                         held_p, held_n, held_ct, groups, controls, gains,
                                         1.0 / period, offset_hz, instants)
    cpu_total += cpu

    # combination by source group
    group_of = device_groups(bench.leaves, "xvco", bench.core_ports, bench.mask,
                             bench.driven | {"tank_p", "tank_n", "ct"})
    gamma = fourier_eval(fit, theta_instants)
    per_device = {}
    for device in noise["dm_carrier"]:
        arrays = [noise[key].get(device, np.zeros(instants)) for key in ("dm_carrier", "dm_offset", "cm", "fm")]
        per_device[device] = phase_noise_parts(gamma, arrays[0], arrays[1], arrays[2], k_common, arrays[3], offset_hz)
    sources, parts = {}, {}
    unmatched = []
    for device, part in per_device.items():
        group = _group_of_noise_name(device, group_of)
        if group is None and device.split(".")[1:2] and device.split(".")[1].startswith("xload"):
            group = "bench loads"
        if group is None:
            unmatched.append(device)
            group = "unmatched"
        for key, value in part.items():
            parts.setdefault(group, {}).setdefault(key, 0.0)
            parts[group][key] += value
    for group, part in parts.items():
        sources[group] = sum(part.values())
    total = sum(sources.values())
    if total <= 0:
        raise NoiseError("no noise reached the tank")
    share, largest = array_share(sources)
    devices = sorted(((sum(part.values()), name) for name, part in per_device.items()), reverse=True)

    return {
        "pn_dbc": dbc(total),
        "offset_hz": offset_hz,
        "f_osc_hz": 1.0 / period,
        "amplitude_v": pre["amp"],
        **figures,
        "isf_scatter": scatter,
        "isf_offset_rad": offset_rad,
        "isf_linearity": linearity,
        "phase_fit_residual_s": fit_residual,
        "k_common_hz_per_a": k_common / (2 * math.pi),
        "kvco_hz_per_v": k_vtune / (2 * math.pi),
        "k_varactor_hz_per_v": {"+".join(controls[k] for k in members): gains[f"g{g}"] / (2 * math.pi)
                                for g, members in enumerate(groups)},
        "varactor_shift_v": {"+".join(controls[k] for k in members): float(shifts[f"g{g}"][1][g])
                             for g, members in enumerate(groups)},
        "gain_miss": miss,
        "held_by_current": corrected,
        "hold_residual_v": residual_v,
        "sources": {g: dbc(v) for g, v in sorted(sources.items(), key=lambda item: -item[1])},
        "parts": {g: {k: dbc(v) for k, v in p.items()} for g, p in parts.items()},
        "devices": {name.split(".", 1)[-1]: dbc(value) for value, name in devices[:10]},
        "unmatched": unmatched,
        "core_other": ungrouped(bench.leaves, group_of),
        "array_share_pct": share,
        "largest_source": largest,
        "array_dbc": dbc(sum(v for g, v in sources.items() if PAIR.fullmatch(g))),
        "main_steps": main_steps,
        "cpu_s": cpu_total,
        "fm": fm,
        "fm_lent": fm_from is not None,
    }


PAIR = re.compile(r"pair \d+")


def array_share(powers):
    """Share in percent of the enabled pairs' noise power in the oscillator's total, and the largest group.

    The disabled pairs are not the selected pairs, so they count in the total only. The largest group
    takes the enabled pairs together as one source, the array."""
    powers = {group: float(value) for group, value in powers.items()}
    if any(not np.isfinite(value) or value < 0 for value in powers.values()):
        raise NoiseError("a source's noise power is negative or not finite")
    total = sum(powers.values())
    if not total > 0:
        raise NoiseError("no noise power to share")
    array = sum(value for group, value in powers.items() if PAIR.fullmatch(group))
    others = {group: value for group, value in powers.items() if not PAIR.fullmatch(group)}
    if array > 0:
        others["selected pairs"] = array
    return 100 * array / total, max(others, key=others.get)


def _group_of_noise_name(name, group_of):
    """Leaf of an ngspice noise vector: onoise_n.xvco.xpair3.xmp.nsg13_lv_nmos is xvco.xpair3.xmp."""
    path = name.split(".", 1)[1] if "." in name else name
    best = None
    for leaf in group_of:
        if path == leaf or path.startswith(leaf + "."):
            if best is None or len(leaf) > len(best):
                best = leaf
    return group_of[best] if best else None


def _noise_runs(run_dir, bench, corrected, target, resistance, index, held_p, held_n, held_ct,
                groups, controls, gains, f_carrier, offset_hz, instants):
    """Per-device noise at every instant: differential current near the carrier and at the offset,
    common-mode current at the offset, and frequency deviation through the varactor controls."""
    holds = [
        f"vhp hp 0 dc {held_p[0]}", f"rsp hp tank_p {SENSE_OHM} noisy=0",
        f"vhn hn 0 dc {held_n[0]}", f"rsn hn tank_n {SENSE_OHM} noisy=0",
        f"vhct hct 0 dc {held_ct[0]}", f"rsct hct ct {SENSE_OHM} noisy=0",
        "vnref nref 0 dc 0 ac 1", "rnref nref 0 1k noisy=0",
        # sense outputs: noiseless controlled sources
        f"edm1 dm1 0 tank_p hp {0.5 / SENSE_OHM}", f"edm dm dm1 hn tank_n {0.5 / SENSE_OHM}",
        f"ecm1 cm1 0 tank_p hp {1 / SENSE_OHM}", f"ecm2 cm2 cm1 tank_n hn {1 / SENSE_OHM}",
        f"ecm cm cm2 ct hct {1 / SENSE_OHM}",
    ]
    chain = "0"
    for g, members in enumerate(groups):
        for k in members:
            node = f"fm{g}_{k}"
            holds.append(f"efm{g}_{k} {node} {chain} {controls[k]} 0 {gains[f'g{g}'] / len(members):.6e}")
            chain = node
    fm_out = chain
    holds += [f"ihold{j} 0 {net} dc 0" for j, net in enumerate(corrected)]

    # currents that put the swinging nodes on their instant's voltage, from the DC resistance
    v_now = _instant_bias(run_dir, bench, holds, corrected, held_p, held_n, held_ct, instants)
    cols = [index[n] for n in corrected]
    r_sub = resistance[np.ix_(cols, cols)] if corrected else np.zeros((0, 0))
    currents = []
    for m in range(instants):
        want = np.array([target[n][m] for n in corrected])
        currents.append(np.linalg.lstsq(r_sub, want - v_now[m], rcond=None)[0] if corrected else np.zeros(0))

    control = [".control"]
    for m in range(instants):
        control += [f"alter vhp dc = {held_p[m]:.6f}", f"alter vhn dc = {held_n[m]:.6f}",
                    f"alter vhct dc = {held_ct[m]:.6f}"]
        control += [f"alter ihold{j} dc = {currents[m][j]:.6e}" for j in range(len(corrected))]
        control += ["op", f"echo @@ bias {m}"]
        if corrected:
            control.append("print " + " ".join(node_key(n) for n in corrected))
        for key, out, freq in (("dm_offset", "dm", offset_hz), ("dm_carrier", "dm", f_carrier),
                               ("cm", "cm", offset_hz), ("fm", fm_out, offset_hz)):
            if out == "0":
                continue
            control += [f"noise v({out}) vnref lin 1 {freq:.6e} {freq:.6e} 1", f"echo @@ {key} {m}",
                        "print all", "destroy all"]
    control.append(".endc")
    text, cpu = ngspice(run_dir, f"{bench.tag}noise", bench_lines(bench, holds) + control)
    noise, biases = parse_noise_log(text, instants)
    residual = 0.0
    for m, got in biases.items():
        if len(got) != len(corrected):
            raise NoiseError(f"noise run printed {len(got)} bias values at instant {m}, expected {len(corrected)}")
        if corrected:
            want = np.array([target[n][m] for n in corrected])
            residual = max(residual, float(np.max(np.abs(np.array(got) - want))))
    for key in ("dm_offset", "dm_carrier", "cm"):
        if not noise.get(key):
            raise NoiseError(f"noise run gave no device contributions to {key}")
    noise.setdefault("fm", {})
    return noise, residual, cpu


def parse_noise_log(text, instants):
    """Per-device noise power densities from the noise run's log, by output and instant.

    Blocks start with '@@ KEY M'. A bias block holds the held nodes' voltages; a noise block holds
    ngspice's per-device vectors in V/sqrt(Hz), whose squares must add up to the output's total."""
    noise = {}
    biases = {}
    for block in text.split("@@ ")[1:]:
        head, _, body = block.partition("\n")
        fields = head.split()
        if len(fields) != 2 or not fields[1].isdigit() or int(fields[1]) >= instants:
            raise NoiseError(f"noise log has a garbled block head '{head.strip()}'")
        key, m = fields[0], int(fields[1])
        values = print_values(body)
        if key == "bias":
            biases[m] = [v for name, v in values if name.startswith("v(")]
            continue
        names = {name for name, _ in values}

        def is_part(name):
            return any(name[:k] in names for k in range(len("onoise_"), len(name)) if name[k] == "_")

        total = dict(values).get("onoise_spectrum")
        if total is None:
            raise NoiseError(f"noise log has no spectrum for {key} at instant {m}")
        check = 0.0
        table = noise.setdefault(key, {})
        for name, value in values:
            if not name.startswith("onoise_") or name == "onoise_spectrum" or is_part(name):
                continue
            table.setdefault(name[len("onoise_"):], np.zeros(instants))[m] = value ** 2
            check += value ** 2
        if total > 0 and abs(check / total ** 2 - 1) > 0.02:
            raise NoiseError(f"device parts of {key} at instant {m} sum to {check:.3e}, the total is {total ** 2:.3e}")
    if not noise:
        raise NoiseError("noise log holds no noise block")
    return noise, biases


def _instant_bias(run_dir, bench, holds, corrected, held_p, held_n, held_ct, instants):
    if not corrected:
        return [np.zeros(0)] * instants
    control = [".control"]
    for m in range(instants):
        control += [f"alter vhp dc = {held_p[m]:.6f}", f"alter vhn dc = {held_n[m]:.6f}",
                    f"alter vhct dc = {held_ct[m]:.6f}", "op",
                    "print " + " ".join(node_key(n) for n in corrected)]
    control.append(".endc")
    text, _ = ngspice(run_dir, f"{bench.tag}instant_bias", bench_lines(bench, holds) + control)
    values = [v for name, v in print_values(text) if name.startswith("v(")]
    if len(values) != instants * len(corrected):
        raise NoiseError("instant bias run printed too few values")
    return list(np.array(values).reshape(instants, len(corrected)))


# ---- DESIGN RUN ----

def summary(result):
    """Log lines of an estimate: sources by group with their paths, the array's share, each selected
    pair, the varactor gains against vtune's, and every device or vector that fell in no group."""
    lines = []
    for group, value in result["sources"].items():
        parts = ", ".join(f"{k} {v:.1f}" for k, v in result["parts"][group].items() if v > -200)
        lines.append(f"source {group}: {value:.1f} dBc/Hz ({parts})")
    pairs = sorted((g for g in result["sources"] if PAIR.fullmatch(g)), key=lambda g: int(g.split()[1]))
    lines.append(f"array share {result['array_share_pct']:.1f}% of the noise power at "
                 f"{result['offset_hz'] / 1e6:g} MHz, {len(pairs)} selected pairs together "
                 f"{result['array_dbc']:.1f} dBc/Hz; largest source {result['largest_source']}")
    if pairs:
        lines.append("selected pairs: " + ", ".join(f"{g} {result['sources'][g]:.1f}" for g in pairs) + " dBc/Hz")
    for name, value in result["k_varactor_hz_per_v"].items():
        lines.append(f"varactor control {name}: {value / 1e6:.1f} MHz/V, moved "
                     f"{1e3 * result['varactor_shift_v'][name]:.1f} mV in its static run")
    total = sum(result["k_varactor_hz_per_v"].values())
    lines.append(f"varactor controls together {total / 1e6:.1f} MHz/V against vtune's "
                 f"{result['kvco_hz_per_v'] / 1e6:.1f} MHz/V, {100 * result['gain_miss']:+.1f}% off (static runs); "
                 f"centre tap {result['k_common_hz_per_a'] / 1e9:.1f} MHz/mA")
    lines.append(f"ISF: gamma_rms {result['gamma_rms']:.3f}, gamma_dc {result['gamma_dc']:+.4f}, "
                 f"q_max {result['qmax_c'] * 1e15:.0f} fC, scatter {100 * result['isf_scatter']:.1f}%, "
                 f"linearity {100 * result['isf_linearity']:+.1f}%, offset {1e3 * result['isf_offset_rad']:+.3f} mrad")
    if result["core_other"]:
        lines.append(f"{CORE_OTHER}, devices in no group: " + " ".join(result["core_other"]))
    if result["unmatched"]:
        lines.append("noise vectors with no device: " + " ".join(result["unmatched"]))
    return lines


def pick_band(run_dir, header, netlist, vdd, vtune, mask, target=6.4e9):
    """Band code nearest the target at this vtune, by binary search on pre-runs (a higher code is lower in f),
    with each pre-run's frequency and their CPU time."""
    found, cpu = {}, 0.0

    def frequency(band):
        nonlocal cpu
        if band not in found:
            pre = _pre_run(run_dir, build_bench(header, netlist, vdd, band, vtune, mask))
            found[band] = 1.0 / pre["period"]
            cpu += pre["cpu"]
            log(f"pre-run: band {band}, vtune {vtune} V, {found[band] / 1e9:.4f} GHz")
        return found[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if frequency(band | bit) > target:
            band |= bit
    if band < 15 and abs(frequency(band + 1) - target) < abs(frequency(band) - target):
        band += 1
    return band, found, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--band", default="auto", help="band code, or auto for the one nearest 6.4 GHz")
    parser.add_argument("--vtune", type=float, default=0.6)
    parser.add_argument("--mask", default=f"{core.default_mask():#06x}", help="16-bit mask of enabled pairs")
    parser.add_argument("--offset", type=float, default=1e6, help="offset frequency, Hz")
    parser.add_argument("--run", help="run folder")
    args = parser.parse_args()

    try:
        inp = sim.from_corner("osc_noise", args.corner, args.run, cells=CELLS)
    except sim.SimError as error:
        raise SystemExit(f"osc_noise: {error}")
    run_dir, header, netlist, vdd = inp.run_dir, inp.header, inp.netlist, inp.vdd
    try:
        mask = int(args.mask, 0)
        band = pick_band(run_dir, header, netlist, vdd, args.vtune, mask)[0] if args.band == "auto" else int(args.band)
        result = estimate(run_dir, header, netlist, vdd, band, args.vtune, mask, args.offset)
    except (NoiseError, measure.MeasureError, ValueError) as error:
        print(f"osc_noise: {error}", file=sys.stderr)
        return 1
    log(f"design run at {args.corner}, band {band}, vtune {args.vtune} V, mask {mask:#06x} "
        f"({sim.kind(netlist)}, estimate, {result['main_steps']} time points, CPU {result['cpu_s']:.0f} s)")
    for line in summary(result):
        log(line)
    for name, value in result["devices"].items():
        log(f"device {name}: {value:.1f} dBc/Hz")
    for name in ("pn_dbc", "array_share_pct", "f_osc_hz", "amplitude_v", "gamma_rms", "gamma_dc", "qmax_c",
                 "isf_scatter", "isf_linearity", "isf_offset_rad", "phase_fit_residual_s", "k_common_hz_per_a",
                 "kvco_hz_per_v", "gain_miss", "hold_residual_v", "main_steps", "cpu_s"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
