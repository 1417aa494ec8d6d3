#!/usr/bin/env python3
"""Pump bench: PFD, pump and filter on transistors with the filter held at three vtune points, by charge balance."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "pfd", "cp", "lpf", "vco_core", "coil", "vtune_mon", "div16_tspc", "div2_clk"]

F_REF = 200e6
F_LOCK = 6.4e9
POINTS = (0.25, 0.5, 0.75)      # lock points as shares of vdd
BAND = 7                        # Kvco is taken in this band and scaled to 6.4 GHz
TUNE_STEP = 0.04                # tuning runs at each point, plus and minus this share of vdd
TUNE_RUN = 3e-9
TUNE_MAX_STEP = "2.5p"          # 62 steps a 6.4 GHz cycle
# Three lags a sweep, 25 ps apart. Over the 144 five-lag sweeps of the clean-clone CI of 25d8b75 (lags 15 ps
# apart), the zero taken from every other lag (30 ps apart) lay within 0.71 ps of the one from adjacent lags,
# and three lags 25 ps apart would have held the zero in 141 first sweeps; the other three take a second sweep,
# centred on the line through the first one's charges.
LAG_STEP = 25e-12
LAG_OFFSETS = (-1, 0, 1)
LAGS = tuple(k * LAG_STEP for k in LAG_OFFSETS)
MAX_LAG = 1e-9                  # fb's edge stays inside the quiet quarter before each window opens
SWEEPS = 3                      # sweeps of three lags at most a lock point
SETTLE = 3                      # cycles of each lag that are not judged, the reset at the end of the first
MEASURED = 2                    # cycles judged at each lag, a whole number of divide-by-2 periods
SPREAD_LIMIT = 0.5e-15          # the judged mean may move in one cycle by two picoseconds of pump current
SPREAD_SHARE = 0.05             # and by this share of the charge, for the settling that the reset leaves
RESET_FROM, RESET_TO = 0.6, 0.35  # reset of the pump node before each new lag, in periods before its first edge
RESET_SIEMENS = 0.01
PRESET_TOLERANCE = 0.01
CHARGE_MAX_STEP = "100p"
EDGE = 40e-12
T_FIRST = 2e-9                  # first reference edge

# the feedback divider's clock, as the lane buffer gives it, for its last stage's edges
F_CK = 16 * F_REF
CK_EDGE = 30e-12
CK_START = 0.1e-9
T_RELEASE = 0.3e-9
CALIBRATION_RUN = 8e-9
SHAPE_HALF = 0.3e-9             # a divider edge is replayed over this either side of its mid-supply crossing
SHAPE_STEP = 1e-12
SHAPE_TOLERANCE = 5e-3

# the detector idle with both inputs low
PFD_PRESETS = {**{f"xpfd.{n}": "VDD" for n in "xup xdn qbup qbdn updrive dndrive upresb dnresb rstb refb fbb".split()},
               **{f"xpfd.{n}": "0" for n in "upint dnint upbdrive dnbdrive upres dnres rstdrv rst clkref clkfb".split()}}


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


def spur_dbc(kvco, ripple, f_ref=F_REF):
    """Reference sideband of narrowband FM: ripple of peak amplitude A at vtune gives Kvco A / (2 f_ref)."""
    if kvco <= 0 or ripple < 0 or not (math.isfinite(kvco) and math.isfinite(ripple)):
        raise measure.MeasureError("spur needs a positive Kvco and a ripple amplitude")
    if ripple == 0:
        return -math.inf
    return 20 * math.log10(kvco * ripple / (2 * f_ref))


def summary(points, spur=True):
    """The bench's figures from the lock points' own: the error of largest magnitude with its sign, and the
    highest of each spur unless the run took no spur."""
    if not points:
        raise measure.MeasureError("no lock points")
    if not spur:
        return {"spe_ps": measure.worst_abs([point["spe_ps"] for point in points.values()])}
    spurs = {name: np.array([point[name] for point in points.values()], dtype=float)
             for name in ("spur_dbc", "spur2_dbc")}
    if any(np.any(np.isnan(values)) for values in spurs.values()):
        raise measure.MeasureError("a spur is not a number")
    result = {"spe_ps": measure.worst_abs([point["spe_ps"] for point in points.values()])}
    result.update({name: float(np.max(values)) for name, values in spurs.items()})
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


def edge_pwl(edges, vdd):
    """PWL of a square wave that rises at each of edges and falls half a period later, with EDGE ramps."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + 0.5 / F_REF, vdd), (edge + 0.5 / F_REF + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


def feedback_pwl(lags, divider):
    """PWL of the divider's last stage (q4), which crosses half the supply at each reference ramp's middle plus the
    lag of that cycle less the output buffer's delay, with the rising and falling edges that the divider itself
    gave."""
    ref_edges, cycle_lags = lag_schedule(lags)
    rise_t, rise_v = divider["rise"]
    fall_t, fall_v = divider["fall"]
    points = [(0.0, float(rise_v[0]))]
    for edge in ref_edges + EDGE / 2 + cycle_lags - divider["buffer_delay"]:
        points += list(zip(edge + rise_t, rise_v)) + list(zip(edge + divider["high_time"] + fall_t, fall_v))
    return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


FEEDBACK_LOADS = [
    "xfbdiv2 vdd 0 fb rst_n fb2 div2_clk",
    "xrefdiv vdd 0 ref rst_n clk_ctl div2_clk",
    "cfb2 fb2 0 20f", "cctl clk_ctl 0 20f",
]


def calibration_deck(header, netlist, vdd):
    """The divider from its release on a steady 3.2 GHz clock, its output loaded as in the charge decks."""
    ics = " ".join(f"v({node})={value.replace('VDD', str(vdd))}" for node, value in PFD_PRESETS.items())
    tck = 1 / F_CK
    clock = f"pulse(0 {vdd} {CK_START:.4e} {CK_EDGE:.4e} {CK_EDGE:.4e} {tck / 2 - CK_EDGE:.4e} {tck:.6e})"
    lines = [
        "* feedback divider's first output edges after its release",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vck cks 0 {clock}",
        f"vrst rsts 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + CK_EDGE:.4e} {vdd})",
        "vref ref 0 0",
        "rck cks ck 100", "xwck ck 0 cparasitic c=5f",
        "rrst rsts rst_n 1k",
        "xfbdiv vdd 0 ck rst_n fb div16_tspc",
        *FEEDBACK_LOADS,
        "xwref ref 0 cparasitic c=20f", "xwfb fb 0 cparasitic c=15f",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        ".ic " + ics,
        ".option method=trap",
        ".control",
        f"tran 1p {CALIBRATION_RUN:.4e} 0 5p",
        "wrdata calibration.txt v(fb) v(xfbdiv.q4)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_shape(t, v, centre):
    """v within SHAPE_HALF of centre, in times relative to it, as few points as keep it within SHAPE_TOLERANCE.

    Every point of a PWL source is a time step that ngspice must take, so the edge is thinned first."""
    offsets = np.arange(-SHAPE_HALF, SHAPE_HALF + SHAPE_STEP / 2, SHAPE_STEP)
    if centre - SHAPE_HALF < t[0] or centre + SHAPE_HALF > t[-1]:
        raise BenchError("the divider's edge lies too near the end of its run")
    values = np.interp(centre + offsets, t, v)
    kept = [0]
    while kept[-1] < offsets.size - 1:
        start, end = kept[-1], kept[-1] + 2
        while end < offsets.size:
            line = np.interp(offsets[start:end + 1], offsets[[start, end]], values[[start, end]])
            if np.max(np.abs(line - values[start:end + 1])) > SHAPE_TOLERANCE:
                break
            end += 1
        kept.append(end - 1)
    return offsets[kept], values[kept]


def divider_edges(t, fb, q4, vdd):
    """The last stage's first rise and fall, their 20 to 80% times and shapes about half the supply, the time
    between them, and the output buffer's delay, from the divider's first output cycle, which must last 16
    clock cycles."""
    edges = measure.crossings(t, fb, vdd / 2, "rise")
    if edges.size < 2:
        raise BenchError(f"the feedback divider gave {edges.size} output edges in {CALIBRATION_RUN * 1e9:.0f} ns")
    if abs((edges[1] - edges[0]) * F_REF - 1) > 0.02:
        raise BenchError(f"the feedback divider's first cycle is {(edges[1] - edges[0]) * 1e9:.3f} ns, not 5 ns")
    stage = measure.crossings(t, q4, vdd / 2, "rise")
    stage = stage[stage < edges[0]]
    if stage.size == 0:
        raise BenchError("the divider's last stage does not rise before its output")
    fall = measure.crossings(t, q4, vdd / 2, "fall")
    fall = fall[(fall > stage[-1]) & (fall < edges[1])]
    if fall.size != 1:
        raise BenchError(f"the divider's last stage falls {fall.size} times in its first output cycle")
    window = (t >= stage[-1] - 0.5 / F_REF) & (t <= edges[1])
    rises = rise_times(t[window], q4[window], vdd)
    falls = rise_times(t[window], vdd - q4[window], vdd)
    return {"q4_rise": float(rises[0]), "q4_fall": float(falls[0]), "buffer_delay": float(edges[0] - stage[-1]),
            "high_time": float(fall[0] - stage[-1]), "rise": edge_shape(t, q4, stage[-1]),
            "fall": edge_shape(t, q4, fall[0])}


def rise_times(t, v, vdd):
    """20 to 80% rise of each whole rising edge of v."""
    lows = measure.crossings(t, v, 0.2 * vdd, "rise")
    highs = measure.crossings(t, v, 0.8 * vdd, "rise")
    rises = []
    for low in lows:
        later = highs[highs > low]
        if later.size:
            rises.append(later[0] - low)
    if not rises:
        raise measure.MeasureError("no whole rising edge")
    return np.array(rises)


def lag_schedule(lags):
    """Reference edges and the feedback lag of each cycle, SETTLE + MEASURED cycles a lag."""
    per_lag = SETTLE + MEASURED
    ref_edges = T_FIRST + np.arange(len(lags) * per_lag) / F_REF
    cycle_lags = np.repeat(np.asarray(lags, dtype=float), per_lag)
    return ref_edges, cycle_lags


def reset_pwl(lags):
    """Conductance of the testbench's reset on the pump node and vtune, on in the quiet time after the
    first cycle of each lag and off at the operating point and everywhere else."""
    ref_edges, _ = lag_schedule(lags)
    period = 1 / F_REF
    points = [(0.0, 0.0)]
    for edge in ref_edges[1::SETTLE + MEASURED]:
        start, end = edge - RESET_FROM * period, edge - RESET_TO * period
        points += [(start, 0.0), (start + EDGE, RESET_SIEMENS), (end - EDGE, RESET_SIEMENS), (end, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def charge_deck(header, netlist, vdd, vlock, lags, divider):
    ref_edges, cycle_lags = lag_schedule(lags)
    t_stop = ref_edges[-1] + 0.75 / F_REF + EDGE
    if not np.all(np.abs(cycle_lags) < MAX_LAG):
        raise BenchError(f"a lag of more than {MAX_LAG * 1e12:.0f} ps leaves the quiet time of the cycle")
    ics = " ".join(f"v({node})={value.replace('VDD', str(vdd))}" for node, value in PFD_PRESETS.items())
    lines = [
        "* PFD, pump and filter with C1 held at one lock point, the feedback lag stepped",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        *[line.replace("{vdd}", str(vdd)) for line in BIAS],
        "* REFERENCE AND FEEDBACK",
        f"vref refs 0 {edge_pwl(ref_edges, vdd)}",
        "rref refs ref 100",
        "* DETECTOR, PUMP AND FILTER",
        "vhold holds 0 0", "rhold holds hold 1k",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb ib_cp hold vmid cpout cp",
        "vprobe cpout filter 0",
        "xlpf vdd 0 filter vtune hold vmid lpf",
        f"vc1 xlpf.n1 0 {vlock:.5f}",
        "* After the first cycle of each lag the pump node and vtune go back to the lock point, where the",
        "* operating point left them, so that their 16 ns settling scales a lag's charge and leaves its zero.",
        f"vreset reset 0 {reset_pwl(lags)}",
        f"bresetcp cpout 0 i = v(reset)*(v(cpout) - {vlock:.5f})",
        f"bresetvt vtune 0 i = v(reset)*(v(vtune) - {vlock:.5f})",
        "xwcp cpout 0 cparasitic c=10f", "xwvt vtune 0 cparasitic c=15f",
        "xwref ref 0 cparasitic c=20f", "xwfb fb 0 cparasitic c=15f",
        "* LOADS ON VTUNE",
        "vvco vcos 0 0", "rvco vcos vco_en 1k",
        *code_sources(levels(vdd)),
        *CORE,
        "xmon vdd 0 vtune ib_mon vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi vtune_mon",
        "cvl vt_lo 0 5f", "cvh vt_hi 0 5f", "cal va_lo 0 5f", "cah va_hi 0 5f",
        "* FEEDBACK",
        "* fb comes from the divider's own output buffer, driven with its last stage's edges. These devices come",
        "* last, so that a change in the divider leaves the mismatch that the blocks above draw as it was.",
        f"vq4 q4 0 {feedback_pwl(lags, divider)}",
        "xfbout vdd 0 q4 fb div16_tspc_out",
        f"vrst rst_n 0 {vdd}",
        *FEEDBACK_LOADS,
        ".ic " + ics,
        "* A 0.3 mV step error on C2 is 0.15 fC, the charge of half a picosecond of pump current, so the run",
        "* takes a tenth of the default reltol.",
        ".option method=trap reltol=1e-4 vntol=1e-5 abstol=1e-10",
        ".control",
        "save v(ref) v(fb) v(vtune) i(vprobe) i(vc1) " + " ".join(f"v({node})" for node in PFD_PRESETS),
        f"tran 1p {t_stop:.6e} 0 {CHARGE_MAX_STEP}",
        "wrdata charge.txt v(ref) v(fb) v(vtune) i(vprobe) i(vc1)",
        "wrdata preset.txt " + " ".join(f"v({node})" for node in PFD_PRESETS),
        "rusage totiter tottime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- OPERATING POINT ----

FALLBACK = re.compile(r"^\s*Note: Transient op started", re.M)


def transient_fallback(log_text):
    """True when ngspice found its operating point by the transient ramp, which does not hold the .ic nodes."""
    return FALLBACK.search(log_text) is not None


def preset_misses(run_dir, vdd):
    """The preset nodes whose value at the first time point is off their preset, with that value."""
    names = list(PFD_PRESETS)
    _, waves = measure.read_wrdata(run_dir / "preset.txt", names)
    misses = {}
    for name, value in PFD_PRESETS.items():
        target = vdd if value == "VDD" else float(value)
        first = float(waves[name][0])
        if not (math.isfinite(first) and abs(first - target) <= PRESET_TOLERANCE):
            misses[name] = first
    return misses


# ---- CHARGE BALANCE ----

def cycle_charges(run_dir, vdd, lags):
    """Per lag: the lag at the detector's pins, the net charge per cycle into the filter, and the ripple's first
    two harmonics on vtune, each over the judged cycles, and how far their mean charge moved from that of the
    cycles one earlier.

    The divide-by-2 clocks on ref and fb make odd and even cycles differ by up to half a femtocoulomb, so
    settling is judged on means over whole divide-by-2 periods, which that alternation leaves alone."""
    t, waves = measure.read_wrdata(run_dir / "charge.txt", ["ref", "fb", "vtune", "probe", "c1"])
    period = 1 / F_REF
    ref_edges, _ = lag_schedule(lags)
    ref_pins = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    fb_pins = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    if ref_pins.size != ref_edges.size:
        raise BenchError(f"{ref_pins.size} reference edges at the detector, {ref_edges.size} driven")
    pin_lags = measure.phase_errors(ref_pins, fb_pins, period)

    # load leakage at the operating point
    leakage = float(waves["probe"][0] - waves["c1"][0])
    per_lag = SETTLE + MEASURED
    steps = []
    for k in range(len(lags)):
        judged = range(k * per_lag + SETTLE, (k + 1) * per_lag)
        cycles = range(judged[0] - 1, judged[-1] + 1)
        net = [measure.charge(t, waves["probe"], ref_edges[n] - 0.25 * period, ref_edges[n] + 0.75 * period)
               - leakage * period for n in cycles]
        tones = ripple_tones(t, waves["vtune"], ref_edges[judged[0]] - 0.25 * period, MEASURED)
        steps.append({
            "lag": float(np.mean(pin_lags[list(judged)])),
            "charge": float(np.mean(net[-MEASURED:])),
            "spread": abs(float(np.mean(net[-MEASURED:])) - float(np.mean(net[:MEASURED]))),
            "tone1": tones[0],
            "tone2": tones[1],
        })
    return steps, leakage


def ripple_tones(t, v, t_start, cycles, f_ref=F_REF):
    """Complex amplitudes of the first two harmonics of f_ref in v over whole cycles from t_start.

    A lag step leaves the pump node settling with R1 and C2, so the fit carries a quadratic trend and the
    first six harmonics together; on two cycles a plain Fourier sum would read the trend as ripple."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t_end = t_start + cycles / f_ref
    if cycles < 1 or t_start < t[0] or t_end > t[-1]:
        raise measure.MeasureError("the tone window lies outside the waveform")
    grid = np.linspace(t_start, t_end, 64 * cycles, endpoint=False)
    samples = np.interp(grid, t, v)
    x = (grid - t_start) / (t_end - t_start) - 0.5
    phase = 2 * np.pi * f_ref * (grid - t_start)
    columns = [np.ones_like(x), x, x * x]
    for h in range(1, 7):
        columns += [np.cos(h * phase), np.sin(h * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return [complex(fit[1 + 2 * h], -fit[2 + 2 * h]) for h in (1, 2)]


def next_lags(lags, charges, driven=None):
    """Lags of the next sweep, centred where the line through the two smallest charges meets zero.

    lags are those measured at the detector's pins; where the deck drove others (driven), the next sweep is
    driven with their mean difference taken off, because the divider's buffer delay is known only roughly."""
    order = np.argsort(np.abs(charges))[:2]
    (lag_a, lag_b), (q_a, q_b) = np.asarray(lags)[order], np.asarray(charges)[order]
    if q_a == q_b:
        raise measure.MeasureError("the charge does not change with the lag")
    centre = lag_a - q_a * (lag_b - lag_a) / (q_b - q_a)
    if driven is not None:
        centre -= float(np.mean(np.asarray(lags) - np.asarray(driven)))
    if not abs(centre) + max(LAG_OFFSETS) * LAG_STEP < MAX_LAG:
        raise measure.MeasureError(f"the balance lies near {centre * 1e12:.0f} ps, beyond the lags the deck can step")
    return tuple(centre + k * LAG_STEP for k in LAG_OFFSETS)


def balance(steps):
    """Static phase error and the ripple tones interpolated to it, from one sweep's steps."""
    lags = [step["lag"] for step in steps]
    charges = [step["charge"] for step in steps]
    zero, slope = measure.balance_zero(lags, charges)
    if slope <= 0:
        raise measure.MeasureError(f"the charge falls as the feedback lags ({slope * 1e3:.3f} fC/ps at the zero)")
    k = int(np.searchsorted(lags, zero))
    k = min(max(k, 1), len(lags) - 1)
    share = (zero - lags[k - 1]) / (lags[k] - lags[k - 1])
    tones = [abs(steps[k - 1][name] + share * (steps[k][name] - steps[k - 1][name])) for name in ("tone1", "tone2")]
    return zero, slope, tones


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


def ngspice(deck_text, name, run_dir, output):
    try:
        return sim.ngspice(deck_text, name, run_dir, [output])
    except sim.SimError as error:
        raise BenchError(str(error)) from None


def calibrate(run_dir, header, netlist, vdd):
    _, cpu = ngspice(calibration_deck(header, netlist, vdd), "calibration", run_dir, "calibration.txt")
    t, waves = measure.read_wrdata(run_dir / "calibration.txt", ["fb", "q4"])
    return divider_edges(t, waves["fb"], waves["q4"], vdd), cpu


def edge_rises(run_dir, vdd):
    """Mean 20 to 80% rise of ref and fb at the detector's pins over a charge deck."""
    t, waves = measure.read_wrdata(run_dir / "charge.txt", ["ref", "fb", "vtune", "probe", "c1"])
    return {name: float(np.mean(rise_times(t, waves[name], vdd))) for name in ("ref", "fb")}


def sweep(run_dir, header, netlist, vdd, vlock, lags, name, divider):
    text, cpu = ngspice(charge_deck(header, netlist, vdd, vlock, lags, divider), name, run_dir, "charge.txt")
    if transient_fallback(text):
        raise BenchError(f"the operating point of {name} came from ngspice's transient fallback, which drops the "
                         f"PFD's preset: see {run_dir / (name + '.log')}")
    misses = preset_misses(run_dir, vdd)
    if misses:
        listed = ", ".join(f"{node} at {value:.3f} V" for node, value in misses.items())
        raise BenchError(f"the operating point of {name} left preset nodes off their presets: {listed}")
    steps, leakage = cycle_charges(run_dir, vdd, lags)
    rises = edge_rises(run_dir, vdd)
    (run_dir / f"{name}.txt").write_bytes((run_dir / "charge.txt").read_bytes())
    return steps, leakage, rises, cpu


def lock_point(run_dir, header, netlist, vdd, share, kvco, divider):
    vlock = share * vdd
    tag = f"{round(share * 100):02d}"
    lags = LAGS
    cpu = 0.0
    for attempt in range(1, SWEEPS + 1):
        name = f"charge_{tag}" if attempt == 1 else f"charge_{tag}_{attempt}"
        steps, leakage, rises, seconds = sweep(run_dir, header, netlist, vdd, vlock, lags, name, divider)
        cpu += seconds
        table = ", ".join(f"{step['lag'] * 1e12:+.1f} ps {step['charge'] * 1e15:+.3f} fC" for step in steps)
        log(f"{name}: net charge a cycle {table}; filter loads {leakage * 1e9:+.2f} nA")
        for step in steps:
            if step["spread"] > SPREAD_LIMIT + SPREAD_SHARE * abs(step["charge"]):
                raise BenchError(f"{name}: the judged mean at {step['lag'] * 1e12:+.1f} ps moved by "
                                 f"{step['spread'] * 1e15:.3f} fC from one cycle earlier")
        try:
            zero, slope, tones = balance(steps)
            break
        except measure.MeasureError as error:
            if attempt == SWEEPS:
                raise BenchError(f"{name}: {error} after {SWEEPS} sweeps") from None
            lags = next_lags([step["lag"] for step in steps], [step["charge"] for step in steps], lags)
            log(f"{name}: {error}; next sweep driven about {lags[len(lags) // 2] * 1e12:+.1f} ps")
    spurs = {} if kvco is None else {"spur_dbc": spur_dbc(kvco, tones[0]),
                                     "spur2_dbc": spur_dbc(kvco, tones[1], 2 * F_REF)}
    return {
        "spe_ps": zero * 1e12,
        **spurs,
        "ripple_uv": tones[0] * 1e6,
        "ripple2_uv": tones[1] * 1e6,
        "slope_fc_ps": slope * 1e3,
        "leakage_na": leakage * 1e9,
        "ref_rise_ps": rises["ref"] * 1e12,
        "fb_rise_ps": rises["fb"] * 1e12,
        "sweeps": attempt,
        "charge_cpu_s": cpu,
    }


def run(run_dir, header, netlist, vdd, shares=POINTS, spur=True):
    """Every lock point's balance; with spur, also its tuning runs, Kvco and reference spur."""
    log("static phase error: the feedback lag at zero net charge a cycle, positive when fb's edge is late")
    divider, total = calibrate(run_dir, header, netlist, vdd)
    log(f"feedback divider at 3.2 GHz: last stage rises in {divider['q4_rise'] * 1e12:.1f} ps and falls in "
        f"{divider['q4_fall'] * 1e12:.1f} ps, output buffer delay {divider['buffer_delay'] * 1e12:.1f} ps")
    points = {}
    for share in shares:
        tag = f"{round(share * 100):02d}"
        kvco = None
        if spur:
            kvco, f_mid, cpu = kvco_point(run_dir, header, netlist, vdd, share)
            total += cpu
            log(f"tuning runs at {share:.2f} vdd, band {BAND}: {f_mid / 1e9:.4f} GHz, "
                f"Kvco {kvco / 1e6:.1f} MHz/V at 6.4 GHz ({sim.kind(netlist)}, CPU {cpu:.0f} s)")
        point = lock_point(run_dir, header, netlist, vdd, share, kvco, divider)
        total += point["charge_cpu_s"]
        spurs = f"{point['spur_dbc']:.1f} and {point['spur2_dbc']:.1f} dBc, " if spur else ""
        log(f"balance at {share:.2f} vdd (schematic pump and divider, oscillator held): {point['spe_ps']:+.2f} ps, "
            f"{spurs}fb and ref rise {point['fb_rise_ps']:.1f} and {point['ref_rise_ps']:.1f} ps, "
            f"CPU {point['charge_cpu_s']:.0f} s")
        if spur:
            point["kvco_mhz_v"] = kvco / 1e6
        points[tag] = point
    result = summary(points, spur)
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
    parser.add_argument("--points", help="lock points as shares of vdd, comma-separated")
    parser.add_argument("--balance-only", action="store_true",
                        help="the static phase error alone, without the tuning runs that the spur needs")
    args = parser.parse_args()
    shares = POINTS
    if args.points:
        try:
            shares = tuple(float(share) for share in args.points.split(","))
        except ValueError:
            parser.error(f"--points takes shares of vdd separated by commas, not {args.points!r}")
        if not all(POINTS[0] <= share <= POINTS[-1] for share in shares):
            parser.error(f"lock points must lie from {POINTS[0]} to {POINTS[-1]} of vdd")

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
        figures = run(run_dir, header, netlist, vdd, shares, spur=not args.balance_only)
    except (BenchError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
