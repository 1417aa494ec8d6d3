#!/usr/bin/env python3
"""Oscillator phase-noise estimate: the impulse sensitivity function from charge kicks, and .noise at the cycle's bias points."""
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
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
STEPS_PER_CYCLE = 200
PRE_IC = 0.4                    # differential .ic of the pre-run, V
SETTLE_CYCLES = 24              # from the operating point to the first kick
INSTANTS = 16                   # bias points of the cycle for .noise
SENSE_OHM = 1e-3                # noiseless sense resistors of the held tank nodes
SWING_MIN = 0.03                # a node that swings more than this is held at its instant's voltage
HOLD_OHM = (2e3, 1e6)           # ... when its DC resistance lies in this range, by a noiseless current
FM_STEP_V = 0.02                # shift aimed at on each varactor control group
FM_CT_AMPS = 100e-6             # step of the current into the centre tap
FM_VTUNE_STEP = 0.01            # vtune step at the end, a check on the sum of the well gains
FM_VTUNE_CYCLES = 6
FM_BASE_CYCLES = 6
FM_GATE_CYCLES = 8
FM_CT_SETTLE = 8
FM_CT_CYCLES = 6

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

def device_groups(leaves, core, ports, mask, held):
    """Source group of every leaf: array pairs by instance, varactor network, bank, tail, and the rest.

    Groups inside the core come from connectivity, so new devices fall into place without names:
    a nested instance on a mask pin is an array pair, and the varactor, bank and tail groups are
    whatever their pins reach without crossing another port of the core."""
    groups = {}
    core_leaves = [leaf for leaf in leaves if leaf.path.startswith(core + ".")]
    port_nets = set(ports.values()) | {"0"}

    for leaf in leaves:
        if not leaf.path.startswith(core + "."):
            top = leaf.path.split(".")[0]
            groups[leaf.path] = {"xcoil": "coil", "xdiv": "divider load", "xbias": "bias cell"}.get(top, "bench")

    # array pairs: a nested instance whose nets include a mask pin
    remaining = []
    for leaf in core_leaves:
        parts = leaf.path.split(".")
        if len(parts) > 2:
            instance = parts[1]
            mask_pins = [k for k in range(16) if ports.get(f"m{k}") in leaf.nets
                         or _instance_reaches(core_leaves, core, instance, ports.get(f"m{k}"))]
            if mask_pins:
                k = mask_pins[0]
                groups[leaf.path] = f"pair {instance}" if (mask >> k) & 1 else "disabled pairs"
                continue
        remaining.append(leaf)

    rails = {"0", ports.get("vdd"), ports.get("tank_p"), ports.get("tank_n"), ports.get("ct")}

    def reach(seed_nets):
        nets = set(seed_nets) - rails
        found = set()
        grew = True
        while grew:
            grew = False
            for leaf in remaining:
                if leaf.path in found or leaf.path in groups:
                    continue
                if nets & set(leaf.nets):
                    found.add(leaf.path)
                    for net in leaf.nets:
                        if net not in port_nets and net not in nets:
                            nets.add(net)
                            grew = True
        return found

    tank = {ports.get("tank_p"), ports.get("tank_n")}
    cross = [leaf for leaf in remaining if is_mos(leaf) and leaf.nets[1] in tank and leaf.nets[0] in tank
             and leaf.nets[0] != leaf.nets[1]]
    for path in reach({net for leaf in cross for net in leaf.nets[2:]}) | {leaf.path for leaf in cross}:
        groups[path] = "fixed cross pair"
    varactors = [leaf for leaf in remaining if is_mos(leaf) and leaf.nets[0] == leaf.nets[2]]
    seeds = {net for leaf in varactors for net in leaf.nets[:3] if net not in held}
    for path in reach(seeds) | {leaf.path for leaf in varactors}:
        groups[path] = "varactor and bias"
    for path in reach({ports[p] for p in ports if re.fullmatch(r"b\d+", p)}):
        groups[path] = "bank switches"
    for path in reach({ports[p] for p in ("ib_vco", "vco_en") if p in ports}):
        groups[path] = "tail and enable"
    for leaf in remaining:
        if leaf.path not in groups:
            groups[leaf.path] = "core other"
    return groups


def _instance_reaches(core_leaves, core, instance, net):
    if net is None:
        return False
    prefix = f"{core}.{instance}."
    return any(net in leaf.nets for leaf in core_leaves if leaf.path.startswith(prefix))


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


def build_bench(header, netlist, vdd, band, vtune, mask):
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
                 {p: core_ports[p] for p in core.ports}, driven)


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
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    after = os.times()
    text = done.stdout + done.stderr
    (Path(run_dir) / f"{name}.log").write_text(text)
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    bad = [line for line in text.splitlines() if re.search(
        r"aborted|Timestep too small|no such vector|Error:|could not find|unknown subckt", line, re.I)]
    if done.returncode != 0 or bad:
        raise NoiseError(f"ngspice failed in {name}: {bad[0] if bad else 'exit ' + str(done.returncode)}; "
                         f"see {Path(run_dir) / (name + '.log')}")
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
    design = np.zeros((rows.size, 4 + kick_times.size))
    design[:, 0] = 1.0
    design[:, 1] = cycles
    design[:, 2] = (cycles / scale) ** 2
    design[:, 3] = kinds[rows]
    for k, t_kick in enumerate(kick_times):
        design[:, 4 + k] = -(times[rows] > t_kick).astype(float)
    solution, *_ = np.linalg.lstsq(design, times[rows], rcond=None)
    period = solution[1]
    shifts = solution[4:]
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

def cycle_table(t, wave, nodes, t_from, t_to):
    """Per-cycle frequency and mean node voltages between two instants, on rising crossings."""
    rises = measure.crossings(t, wave, 0.0, "rise")
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    if rises.size < 3:
        raise NoiseError("too few cycles in a frequency window")
    starts, ends = rises[:-1], rises[1:]
    freq = 1.0 / (ends - starts)
    means = {}
    for name, values in nodes.items():
        cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(t))])
        area = np.interp(ends, t, cumulative) - np.interp(starts, t, cumulative)
        means[name] = area / (ends - starts)
    return 0.5 * (starts + ends), freq, means


def fm_gains(freq, regressors, use):
    """Least-squares gains of frequency (rad/s) on each regressor over the cycles in use."""
    names = list(regressors)
    design = np.column_stack([np.ones(int(np.sum(use)))] + [regressors[n][use] for n in names])
    solution, *_ = np.linalg.lstsq(design, 2 * math.pi * freq[use], rcond=None)
    return dict(zip(names, solution[1:]))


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
        "write pre.raw v(tank_p) v(tank_n) v(ct)",
        ".endc",
    ]
    text, cpu = ngspice(run_dir, "pre", lines)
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
    raw = read_raw(Path(run_dir) / "pre.raw")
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
    text, cpu = ngspice(run_dir, "dc_probe", bench_lines(bench, sources) + control)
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
             kicks=KICKS, spacing_cycles=KICK_SPACING, settle_cycles=SETTLE_CYCLES, instants=INSTANTS):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    bench = build_bench(header, netlist, vdd, band, vtune, mask)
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

    # main run: settle, capture a cycle, kicks, then the frequency steps
    step = period / STEPS_PER_CYCLE
    t_first = settle_cycles * period
    spacing = (spacing_cycles + GOLDEN) * period
    kick_times = t_first + spacing * np.arange(kicks)
    charges = np.where(np.arange(kicks) % 2 == 0, KICK_CHARGE, -2 * KICK_CHARGE)
    points = ["0 0"]
    for t_kick, charge in zip(kick_times, charges):
        peak = 2 * charge / KICK_WIDTH
        points += [f"{t_kick - KICK_WIDTH / 2:.6e} 0", f"{t_kick:.6e} {peak:.6e}", f"{t_kick + KICK_WIDTH / 2:.6e} 0"]
    # The centre tap step comes first, while the varactor wells are still, so its gain does not
    # rest on the well gains. The well steps follow, each with the wells' own voltages as regressors.
    t_fm = kick_times[-1] + (KICK_SETTLE + 3) * period
    t_ct = t_fm + FM_BASE_CYCLES * period
    t_gate = [t_ct + (FM_CT_SETTLE + FM_CT_CYCLES + FM_GATE_CYCLES * g) * period for g in range(len(groups))]
    t_vtune = t_ct + (FM_CT_SETTLE + FM_CT_CYCLES + FM_GATE_CYCLES * len(groups)) * period
    t_stop = t_vtune + (FM_VTUNE_CYCLES + 1) * period
    extra = ["ikick tank_n tank_p pwl(" + " ".join(points) + ")"]
    for g, members in enumerate(groups):
        # Sized on the resistance the group does not share (its own gate or well resistors), because the
        # shared bias node behind it is too slow to move within the window.
        own = [resistance[k, k] - np.mean([resistance[k, j] for j in members if j != k] or [0.0]) for k in members]
        amps = FM_STEP_V / max(np.mean(own), 1.0)
        # each group's current is switched off again after its window, so the groups' responses differ in shape
        t_off = t_gate[g] + FM_GATE_CYCLES * period
        for k in members:
            extra.append(f"ifm{g}_{k} 0 {controls[k]} pwl(0 0 {t_gate[g]:.6e} 0 {t_gate[g] + 20e-12:.6e} {amps:.6e} "
                         f"{t_off:.6e} {amps:.6e} {t_off + 20e-12:.6e} 0)")
    extra.append(f"ifmct 0 ct pwl(0 0 {t_ct:.6e} 0 {t_ct + 20e-12:.6e} {FM_CT_AMPS:.6e})")
    saved = ["tank_p", "tank_n", "ct"] + probe_nets
    vtune_wave = (f"pwl(0 {vtune} {t_vtune:.6e} {vtune} {t_vtune + 20e-12:.6e} {vtune + FM_VTUNE_STEP})")
    lines = bench_lines(bench, extra, vtune_wave) + [
        f".ic v(tank_p)={pre['cm'] + pre['ic'] / 2:.4f} v(tank_n)={pre['cm'] - pre['ic'] / 2:.4f}",
        ".option method=trap",
        ".control",
        "save " + " ".join(node_key(n) for n in saved),
        f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}",
        "set filetype=binary",
        "write main.raw " + " ".join(node_key(n) for n in saved),
        ".endc",
    ]
    _, cpu = ngspice(run_dir, "main", lines)
    cpu_total += cpu
    raw = read_raw(run_dir / "main.raw")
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

    # frequency sensitivity to the varactor controls and to the centre tap current
    cycle_t, freq, means = cycle_table(t, vd, {n: raw[node_key(n)] for n in controls},
                                       t_fm, t_stop - period)
    base = cycle_t < t_ct
    regressors = {}
    for g, members in enumerate(groups):
        regressors[f"g{g}"] = np.mean([means[controls[k]] - np.mean(means[controls[k]][base]) for k in members], axis=0)
    regressors["ct"] = np.where(cycle_t > t_ct, FM_CT_AMPS, 0.0)
    regressors["vtune"] = np.where(cycle_t > t_vtune, FM_VTUNE_STEP, 0.0)
    use = ~((cycle_t > t_ct) & (cycle_t < t_ct + FM_CT_SETTLE * period))
    gains = fm_gains(freq, regressors, use)
    k_common = gains.pop("ct")
    k_vtune = gains.pop("vtune")

    # bias points of the last quiet cycle, after the kicks and before the frequency steps
    rises = measure.crossings(t, vd, 0.0, "rise")
    quiet = rises[rises < t_ct - period]
    if quiet.size == 0 or quiet[-1] < kick_times[-1] + 2 * period:
        raise NoiseError("no quiet cycle between the kicks and the frequency steps")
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
        "held_by_current": corrected,
        "hold_residual_v": residual_v,
        "sources": {g: dbc(v) for g, v in sorted(sources.items(), key=lambda item: -item[1])},
        "parts": {g: {k: dbc(v) for k, v in p.items()} for g, p in parts.items()},
        "devices": {name.split(".", 1)[-1]: dbc(value) for value, name in devices[:10]},
        "unmatched": unmatched,
        "main_steps": main_steps,
        "cpu_s": cpu_total,
    }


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
    text, cpu = ngspice(run_dir, "noise", bench_lines(bench, holds) + control)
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
    text, _ = ngspice(run_dir, "instant_bias", bench_lines(bench, holds) + control)
    values = [v for name, v in print_values(text) if name.startswith("v(")]
    if len(values) != instants * len(corrected):
        raise NoiseError("instant bias run printed too few values")
    return list(np.array(values).reshape(instants, len(corrected)))


# ---- DESIGN RUN ----

def pick_band(run_dir, header, netlist, vdd, vtune, mask, target=6.4e9):
    """Band code nearest the target at this vtune, by binary search on pre-runs (a higher code is lower in f)."""
    found = {}

    def frequency(band):
        if band not in found:
            found[band] = 1.0 / _pre_run(run_dir, build_bench(header, netlist, vdd, band, vtune, mask))["period"]
            log(f"pre-run: band {band}, vtune {vtune} V, {found[band] / 1e9:.4f} GHz")
        return found[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if frequency(band | bit) > target:
            band |= bit
    if band < 15 and abs(frequency(band + 1) - target) < abs(frequency(band) - target):
        band += 1
    return band


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--band", default="auto", help="band code, or auto for the one nearest 6.4 GHz")
    parser.add_argument("--vtune", type=float, default=0.6)
    parser.add_argument("--mask", default="0x00ff", help="16-bit mask of enabled pairs")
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
        band = pick_band(run_dir, header, netlist, vdd, args.vtune, mask) if args.band == "auto" else int(args.band)
        result = estimate(run_dir, header, netlist, vdd, band, args.vtune, mask, args.offset)
    except (NoiseError, measure.MeasureError, ValueError) as error:
        print(f"osc_noise: {error}", file=sys.stderr)
        return 1
    log(f"design run at {args.corner}, band {band}, vtune {args.vtune} V, mask {mask:#06x} "
        f"({sim.kind(netlist)}, estimate, {result['main_steps']} time points, CPU {result['cpu_s']:.0f} s)")
    for group, value in result["sources"].items():
        parts = ", ".join(f"{k} {v:.1f}" for k, v in result["parts"][group].items() if v > -200)
        log(f"source {group}: {value:.1f} dBc/Hz ({parts})")
    for name in ("pn_dbc", "f_osc_hz", "amplitude_v", "gamma_rms", "gamma_dc", "qmax_c", "isf_scatter",
                 "isf_linearity", "isf_offset_rad", "phase_fit_residual_s", "k_common_hz_per_a", "kvco_hz_per_v",
                 "hold_residual_v", "main_steps", "cpu_s"):
        print(f"{name} = {result[name]:.6g}")
    for name, value in result["devices"].items():
        log(f"device {name}: {value:.1f} dBc/Hz")
    for name, value in result["k_varactor_hz_per_v"].items():
        log(f"varactor control {name}: {value / 1e6:.1f} MHz/V")
    if result["k_varactor_hz_per_v"]:
        total = sum(result["k_varactor_hz_per_v"].values())
        log(f"varactor controls together {total / 1e6:.1f} MHz/V, vtune {result['kvco_hz_per_v'] / 1e6:.1f} MHz/V")
    if result["unmatched"]:
        log("noise vectors with no device: " + " ".join(result["unmatched"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
