#!/usr/bin/env python3
"""Pump bench: PFD, pump and filter on transistors around a behavioural oscillator, locked at three vtune points."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "pfd", "cp", "lpf", "vco_core", "coil", "vtune_mon"]

F_REF = 200e6
N_DIV = 32
F_LOCK = 6.4e9
POINTS = (0.25, 0.5, 0.75)      # lock points as shares of vdd
BAND = 7                        # Kvco is taken in this band and scaled to 6.4 GHz
TUNE_STEP = 0.04                # tuning runs at each point, plus and minus this share of vdd
TUNE_RUN = 3e-9
TUNE_MAX_STEP = "2.5p"          # 62 steps a 6.4 GHz cycle
CYCLES = 40                     # reference cycles of each lock run
LAST = 10                       # cycles in each of the three stretches judged at the end
SETTLED = 0.1e-12               # a smaller change in ten cycles leaves under 1 ps within the filter's 58-cycle time constant
MAX_RATIO = 0.8                 # slowest approach accepted, change of one stretch over the one before
TAIL_LIMIT = 6e-12              # largest rest of the approach that may be added
TAIL_SHARE = 0.1                # or this share of the last stretch's mean, where that is larger
RING_LIMIT = 2e-12              # largest turn back about the final value that counts as settled
DRIFT_LIMIT = 0.4e-12           # largest slow change in ten cycles that counts as settled
# With C2 in the filter the error wanders by up to about a picosecond about its final value. 120-cycle runs
# of three slow_hot samples ended within 1.3 ps of their third stretch, so a turn back under RING_LIMIT
# leaves the last stretch within about 2 ps. A slow change under DRIFT_LIMIT leaves under 2 ps even at the
# filter zero's 58-cycle time constant (a ratio of 0.84 from one stretch to the next).
LOCK_MAX_STEP = "100p"          # 50 steps a reference cycle at least
EDGE = 40e-12
T_FIRST = 2e-9                  # first reference edge


class BenchError(Exception):
    pass


def log(text):
    print(f"# {text}", flush=True)


# ---- MEASUREMENTS ----

def frequency(t, v, t_from):
    """Mean frequency of a differential tank voltage from its rising zero crossings after t_from."""
    edges = measure.crossings(t, v, 0.0, "rise")
    edges = edges[edges >= t_from]
    if edges.size < 5:
        raise measure.MeasureError(f"only {edges.size} oscillator cycles after {t_from:.3e} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def tuning_shares(share):
    """The two tuning points around a lock point, kept inside the window so that the slope is its own."""
    low = min(max(share - TUNE_STEP, POINTS[0]), POINTS[-1] - 2 * TUNE_STEP)
    return low, low + 2 * TUNE_STEP


def kvco_at_lock(f_low, f_high, v_low, v_high, f_lock=F_LOCK):
    """Slope between two tuning points, scaled to the lock frequency.

    At a fixed coil Kvco = 2 pi^2 L f^3 dC/dV, so a band that runs at f instead of f_lock
    gives the lock point's Kvco after scaling by (f_lock / f_mid)^3."""
    if not (v_high > v_low):
        raise measure.MeasureError("tuning points must be given low, then high")
    if min(f_low, f_high) <= 0 or not (math.isfinite(f_low) and math.isfinite(f_high)):
        raise measure.MeasureError("tuning frequency is not a positive number")
    slope = (f_high - f_low) / (v_high - v_low)
    if slope <= 0:
        raise measure.MeasureError(f"the oscillator does not tune upwards ({slope / 1e6:.1f} MHz/V)")
    return slope * (f_lock / (0.5 * (f_low + f_high))) ** 3


def tone_amplitude(t, v, freq, t_start, cycles):
    """Peak amplitude of the component of v at freq over a whole number of its cycles from t_start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t_end = t_start + cycles / freq
    if cycles < 1 or t_start < t[0] or t_end > t[-1]:
        raise measure.MeasureError("the tone window lies outside the waveform")
    grid = np.linspace(t_start, t_end, 64 * cycles, endpoint=False)
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * freq * (grid - t_start)
    return float(2 * abs(np.mean(samples * np.exp(-1j * phase))))


def spur_dbc(kvco, ripple, f_ref=F_REF):
    """Reference sideband of narrowband FM: ripple of peak amplitude A at vtune gives Kvco A / (2 f_ref)."""
    if kvco <= 0 or ripple < 0 or not (math.isfinite(kvco) and math.isfinite(ripple)):
        raise measure.MeasureError("spur needs a positive Kvco and a ripple amplitude")
    if ripple == 0:
        return -math.inf
    return 20 * math.log10(kvco * ripple / (2 * f_ref))


def static_error(errors, last=LAST):
    """Static error from the means of the last three stretches of a run, with the tail still to come.

    The error approaches its final value as a decaying exponential, so the change from one stretch to the
    next shrinks by a fixed ratio, and the rest of the approach is d2 r / (1 - r) with r = d2 / d1 (Aitken).
    A last change that turns back by less than RING_LIMIT, or a slow one under DRIFT_LIMIT, counts as
    settled at the last stretch. A larger turn back, a slower approach, or a tail above TAIL_LIMIT and
    above TAIL_SHARE of the error, is not settled."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3 * last or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"{errors.size} phase errors leave no three stretches of {last}")
    tail_end = errors[errors.size - 3 * last:]
    m1, m2, m3 = (float(np.mean(tail_end[k * last:(k + 1) * last])) for k in range(3))
    d1, d2 = m2 - m1, m3 - m2
    stretches = f"stretches of {m1 * 1e12:.2f}, {m2 * 1e12:.2f} and {m3 * 1e12:.2f} ps"
    if abs(d2) <= SETTLED:
        return m3, m3, 0.0
    if d1 * d2 < 0:
        if abs(d2) <= RING_LIMIT:
            return m3, m3, 0.0
        raise measure.MeasureError(f"the error swings: {stretches}")
    ratio = d2 / d1 if d1 != 0 else math.inf
    if not 0 < ratio < MAX_RATIO:
        if abs(d2) <= DRIFT_LIMIT:
            return m3, m3, 0.0
        raise measure.MeasureError(f"the error is not settling: {stretches}")
    tail = d2 * ratio / (1 - ratio)
    if abs(tail) > max(TAIL_LIMIT, TAIL_SHARE * abs(m3)):
        raise measure.MeasureError(f"the error still has {tail * 1e12:.2f} ps to go")
    return m3 + tail, m3, tail


def summary(points):
    """spe_ps and spur_dbc of the bench from the lock points' own: the error of largest magnitude with its
    sign, and the highest spur. A point whose error did not settle has no spe_ps, and then the bench
    gives none (the row has no value), only the count of such points."""
    if not points:
        raise measure.MeasureError("no lock points")
    spe = [point["spe_ps"] for point in points.values()]
    spur = np.array([point["spur_dbc"] for point in points.values()], dtype=float)
    if np.any(np.isnan(spur)):
        raise measure.MeasureError("a spur is not a number")
    result = {"spur_dbc": float(np.max(spur)), "unsettled_points": sum(value is None for value in spe)}
    if result["unsettled_points"] == 0:
        result["spe_ps"] = measure.worst_abs(spe)
    return result


# ---- DECKS ----

def levels(vdd):
    bits = {f"b{k}": vdd * ((BAND >> k) & 1) for k in range(4)}
    mask = core.default_mask()
    bits.update({f"m{k}": vdd * ((mask >> k) & 1) for k in range(16)})
    return bits


def code_sources(values):
    lines = []
    for name, value in values.items():
        lines += [f"v{name} {name}s 0 {value}", f"r{name} {name}s {name} 1k"]
    return lines


BIAS = [
    "ven ens 0 {vdd}", "ren ens en 1k",
    "vicp0 icp0s 0 {vdd}", "ricp0 icp0s icp0 1k",
    "vicp1 icp1s 0 0", "ricp1 icp1s icp1 1k",
    "xbias vdd 0 en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi bias",
    "* the divider's and buffers' bias inputs, as in their own cells",
    "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    "xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
]

CORE = [
    "xvco vdd 0 tank_p tank_n ct vtune b0 b1 b2 b3 " + " ".join(f"m{k}" for k in range(16)) + " vco_en ib_vco vco_core",
    "xcoil vdd 0 tank_p tank_n ct coil",
    "* the CML divider's input on each tank node",
    "xwtp tank_p 0 cparasitic c=15f", "xwtn tank_n 0 cparasitic c=15f",
]


def tuning_deck(header, netlist, vdd, vtune):
    lines = [
        "* oscillator tuning at one vtune",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        *[line.replace("{vdd}", str(vdd)) for line in BIAS],
        f"vvco vcos 0 {vdd}", "rvco vcos vco_en 1k",
        f"vtune vtune 0 {vtune:.5f}",
        *code_sources(levels(vdd)),
        *CORE,
        "xmon vdd 0 vtune ib_mon vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi vtune_mon",
        ".ic v(tank_p)=0.7 v(tank_n)=0.5",
        ".option method=trap",
        ".control",
        f"tran 1p {TUNE_RUN:.3e} 0 {TUNE_MAX_STEP}",
        "wrdata tuning.txt v(tank_p)-v(tank_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lock_deck(header, netlist, vdd, vlock, kvco, nodeset=(), op_only=False, shunt=True):
    t_stop = T_FIRST + CYCLES / F_REF
    period = 1 / F_REF
    # fb's rising edge, mid-swing, sits on ref's at the start
    offset = (T_FIRST + EDGE / 2) * F_REF
    sharp = 2.2 / (2 * math.pi * F_REF * EDGE)
    lines = [
        "* PFD, pump and filter locked at one vtune",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        *[line.replace("{vdd}", str(vdd)) for line in BIAS],
        "* REFERENCE",
        f"vref refs 0 pulse(0 {vdd} {T_FIRST:.4e} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.4e} {period:.4e})",
        "rref refs ref 100",
        "* BEHAVIOURAL OSCILLATOR AND DIVIDER OF THE TESTBENCH",
        "* phase node in feedback cycles, relative to a divider running exactly at 200 MHz",
        f"bphase 0 phase i = {kvco / N_DIV:.6e}*(v(vtune) - {vlock:.6f})",
        "cphase phase 0 1",
        "rphase phase 0 1e15",
        f"bfb fbs 0 v = {vdd / 2}*(1 + tanh({sharp:.4f}*sin(2*pi*({F_REF:.6e}*time + v(phase) - {offset:.6f}))))",
        "rfb fbs fb 100",
        "* DETECTOR, PUMP, FILTER AND THE LOADS ON VTUNE",
        "vhold holds 0 0", "rhold holds hold 1k",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb ib_cp hold vmid cpout cp",
        "xlpf vdd 0 cpout vtune hold vmid lpf",
        "xwcp cpout 0 cparasitic c=10f", "xwvt vtune 0 cparasitic c=15f",
        "xwref ref 0 cparasitic c=20f", "xwfb fb 0 cparasitic c=15f",
        "vvco vcos 0 0", "rvco vcos vco_en 1k",
        *code_sources(levels(vdd)),
        *CORE,
        "xmon vdd 0 vtune ib_mon vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi vtune_mon",
        "cvl vt_lo 0 5f", "cvh vt_hi 0 5f", "cal va_lo 0 5f", "cah va_hi 0 5f",
        f".ic v(cpout)={vlock:.5f} v(xlpf.n1)={vlock:.5f} v(xlpf.n3)={vlock:.5f} v(vtune)={vlock:.5f} v(phase)=0",
        *nodeset,
    ]
    if op_only:
        # a transient's first point, because a plain op ignores .ic. Under mismatch half the samples found
        # no operating point until every node had a 1 Tohm path to ground (1 pA, far below the pump's leakage).
        lines += [".option method=trap rshunt=1e12" if shunt else ".option method=trap", ".control",
                  "tran 1p 2p 0 1p", "set filetype=ascii", "write op.raw all", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += [
        "* With the default reltol the error wandered by 2 to 5 ps from run to run: a 0.3 mV step error on",
        "* 21.6 pF is 6 fC, the charge of 20 ps of pump current. The operating point at that tolerance",
        "* failed at fast_cold, so it starts from the nodes of a first one at the default tolerance.",
        ".option method=trap reltol=1e-4 vntol=1e-5 abstol=1e-10",
        ".control",
        "save v(ref) v(fb) v(vtune) v(phase)",
        f"tran 1p {t_stop:.4e} 0 {LOCK_MAX_STEP}",
        "wrdata lock.txt v(ref) v(fb) v(vtune) v(phase)",
        "rusage totiter tottime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def nodeset_lines(raw_path):
    """.nodeset lines for every node voltage of an ascii operating-point rawfile."""
    try:
        lines = Path(raw_path).read_text().splitlines()
        start = lines.index("Variables:")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        first = lines.index("Values:") + 1
        values = [float(lines[first].split()[1])] + [float(lines[first + k].strip()) for k in range(1, count)]
    except (OSError, ValueError, IndexError, StopIteration) as error:
        raise BenchError(f"cannot read the operating point in {raw_path}: {error}") from error
    nodes = [(name, value) for name, value in zip(names, values)
             if name.startswith("v(") and "#" not in name and math.isfinite(value)]
    if not nodes:
        raise BenchError(f"no node voltages in {raw_path}")
    return [f".nodeset {name}={value:.6g}" for name, value in nodes]


def ngspice(deck_text, name, run_dir, output):
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    (run_dir / output).unlink(missing_ok=True)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    after = os.times()
    text = done.stdout + done.stderr
    (run_dir / f"{name}.log").write_text(text)
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    failed = re.search(r"aborted|Timestep too small|IC on non-existent node|^Error|no such vector", text, re.M)
    if done.returncode != 0 or failed or not (run_dir / output).exists():
        raise BenchError(f"ngspice failed in {name}: see {run_dir / (name + '.log')}")
    return text, cpu


# ---- ONE LOCK POINT ----

def kvco_point(run_dir, header, netlist, vdd, share):
    freqs = []
    volts = [share * vdd for share in tuning_shares(share)]
    cpu = 0.0
    for volt in volts:
        _, seconds = ngspice(tuning_deck(header, netlist, vdd, volt), f"tune_{volt:.3f}", run_dir, "tuning.txt")
        cpu += seconds
        t, waves = measure.read_wrdata(run_dir / "tuning.txt", ["vd"])
        freqs.append(frequency(t, waves["vd"], TUNE_RUN / 2))
    kvco = kvco_at_lock(freqs[0], freqs[1], volts[0], volts[1])
    return kvco, 0.5 * (freqs[0] + freqs[1]), cpu


PRESET_NODES = ("v(cpout)", "v(xlpf.n1)", "v(xlpf.n3)", "v(vtune)", "v(phase)")


def lock_errors(run_dir, vdd):
    """Waveforms of the last lock run and the phase error of each whole reference cycle."""
    t, waves = measure.read_wrdata(run_dir / "lock.txt", ["ref", "fb", "vtune", "phase"])
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges < t[-1] - 0.5 / F_REF]
    return t, waves, ref_edges, measure.phase_errors(ref_edges, fb_edges, 1 / F_REF)


def lock_point(run_dir, header, netlist, vdd, share, kvco, hint=()):
    """One lock run. hint holds .nodeset lines of another point's operating point, for a second try."""
    vlock = share * vdd
    tag = f"{round(share * 100):02d}"
    hint = [line for line in hint if not any(f".nodeset {node}=" in line for node in PRESET_NODES)]
    # With C2 in the filter some fast_cold samples found no operating point with the shunts and did without
    try:
        _, cpu_op = ngspice(lock_deck(header, netlist, vdd, vlock, kvco, hint, op_only=True), f"op_{tag}", run_dir,
                            "op.raw")
    except BenchError as error:
        log(f"operating point at {share:.2f} vdd: {error}; again without the 1 Tohm shunts")
        _, cpu_op = ngspice(lock_deck(header, netlist, vdd, vlock, kvco, hint, op_only=True, shunt=False),
                            f"op_plain_{tag}", run_dir, "op.raw")
    nodeset = nodeset_lines(run_dir / "op.raw")
    _, cpu = ngspice(lock_deck(header, netlist, vdd, vlock, kvco, nodeset), f"lock_{tag}", run_dir, "lock.txt")
    cpu += cpu_op
    t, waves, ref_edges, errors = lock_errors(run_dir, vdd)
    try:
        final, last_mean, tail = static_error(errors)
    except measure.MeasureError as error:
        # No static error from this point; the ripple of its last cycles still gives the spur.
        log(f"lock run at {share:.2f} vdd: {error} after {CYCLES} cycles")
        final, last_mean, tail = None, float(np.mean(errors[-LAST:])), None
    (run_dir / f"lock_{tag}.txt").write_bytes((run_dir / "lock.txt").read_bytes())
    ripple = tone_amplitude(t, waves["vtune"], F_REF, ref_edges[-LAST - 1], LAST)
    return {
        "spe_ps": None if final is None else final * 1e12,
        "spur_dbc": spur_dbc(kvco, ripple),
        "ripple_uv": ripple * 1e6,
        "vtune_end_v": float(np.interp(ref_edges[-1], t, waves["vtune"])),
        "spe_last_ps": last_mean * 1e12,
        "spe_tail_ps": None if tail is None else tail * 1e12,
        "lock_cpu_s": cpu,
    }


def spe_text(point):
    return "not settled" if point["spe_ps"] is None else f"{point['spe_ps']:.2f} ps"


def run(run_dir, header, netlist, vdd, shares=POINTS):
    points = {}
    total = 0.0
    hints, failed = [], []
    for share in shares:
        tag = f"{round(share * 100):02d}"
        kvco, f_mid, cpu = kvco_point(run_dir, header, netlist, vdd, share)
        total += cpu
        log(f"tuning runs at {share:.2f} vdd, band {BAND}: {f_mid / 1e9:.4f} GHz, "
            f"Kvco {kvco / 1e6:.1f} MHz/V at 6.4 GHz ({sim.kind(netlist)}, CPU {cpu:.0f} s)")
        try:
            point = lock_point(run_dir, header, netlist, vdd, share, kvco)
        except BenchError as error:
            # Under mismatch some operating points are not found from scratch; the nodes of a point that
            # was found are a close start.
            if not hints:
                failed.append((share, kvco, error))
                continue
            log(f"lock run at {share:.2f} vdd: {error}; again from the operating point of another point")
            point = lock_point(run_dir, header, netlist, vdd, share, kvco, hints[-1])
        hints.append(nodeset_lines(run_dir / "op.raw"))
        total += point["lock_cpu_s"]
        log(f"lock run at {share:.2f} vdd (schematic pump, behavioural oscillator): "
            f"{spe_text(point)}, {point['spur_dbc']:.1f} dBc, CPU {point['lock_cpu_s']:.0f} s")
        point["kvco_mhz_v"] = kvco / 1e6
        points[tag] = point
    for share, kvco, error in failed:
        if not hints:
            raise error
        log(f"lock run at {share:.2f} vdd: {error}; again from the operating point of another point")
        point = lock_point(run_dir, header, netlist, vdd, share, kvco, hints[-1])
        total += point["lock_cpu_s"]
        log(f"lock run at {share:.2f} vdd (schematic pump, behavioural oscillator): "
            f"{spe_text(point)}, {point['spur_dbc']:.1f} dBc, CPU {point['lock_cpu_s']:.0f} s")
        point["kvco_mhz_v"] = kvco / 1e6
        points[f"{round(share * 100):02d}"] = point
    result = summary(points)
    for tag, point in points.items():
        result.update({f"{name}_{tag}": value for name, value in point.items()})
    result["cpu_s"] = total
    return result


# ---- INPUTS ----

def mismatch_header(text, seed):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".lib") and len(words) == 3 and words[2].startswith("mos_") \
                and not words[2].endswith("_mismatch"):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        if line.startswith(".option seed"):
            line = f".option seed={seed}"
        lines.append(line)
    if not any(line.endswith("_mismatch") for line in lines) or not any(line == f".option seed={seed}" for line in lines):
        raise BenchError("the header has no MOS section or no seed to set")
    return "\n".join(lines) + "\n"


def design_inputs(corner, seed, run_dir):
    try:
        inp = sim.from_corner("pump", corner, run_dir, cells=CELLS)
    except sim.SimError as error:
        raise SystemExit(f"pump: {error}")
    if seed is not None:
        inp.header.write_text(mismatch_header(inp.header.read_text(), seed))
    return inp.header, inp.netlist, inp.vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design run outside sign-off at this corner")
    parser.add_argument("--seed", type=int, help="with --corner, the kit's mismatch with this seed")
    parser.add_argument("--run", help="run folder of a design run")
    parser.add_argument("--points", help="with --corner, lock points as shares of vdd, comma-separated")
    args = parser.parse_args()
    shares = POINTS
    if args.points:
        if not args.corner:
            parser.error("--points is for design runs only")
        shares = tuple(float(share) for share in args.points.split(","))

    if args.corner:
        name = args.corner if args.seed is None else f"{args.corner}_seed{args.seed}"
        run_dir = Path(args.run or ROOT / "build" / "run" / "pump" / name).resolve()
        header, netlist, vdd = design_inputs(args.corner, args.seed, run_dir)
        log(f"design run at {args.corner}, " + ("nominal" if args.seed is None else f"mismatch seed {args.seed}"))
    else:
        try:
            run_dir = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as missing:
            print(f"pump: {missing} is not set or not a number; give --corner for a design run", file=sys.stderr)
            return 1
        log(f"sign-off run at {os.environ.get('SIGNOFF_CORNER', '?')}")

    try:
        figures = run(run_dir, header, netlist, vdd, shares)
    except (BenchError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    if "spe_ps" not in figures:
        print(f"pump: {figures['unsettled_points']} lock points did not settle, so spe_ps is not given",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
