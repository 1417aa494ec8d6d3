#!/usr/bin/env python3
"""Closed-loop bench: the whole PLL deck from a phase and frequency step set by the corner's own tuning, and the model from the same start."""
import argparse
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import core  # noqa: E402
import sim  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

REF_PERIOD = 5e-9
F_TARGET = 6.4e9
DIVIDE = 32
ICP_TRIM = (1, 0)               # icp0, icp1: the default trim
MAX_STEP = "3p"                 # 52 steps for each 6.4 GHz cycle at least
TUNE_RUN = 10e-9                # oscillator tuning runs: start-up, then 30 cycles counted
TUNE_POINTS = (0.45, 0.6, 0.75)
DECK_TUNE_RUN = 9e-9            # whole deck with the dividers held in reset, second half counted
DECK_TUNE_SPAN = 0.060          # second deck tuning point from the tuning runs' lock point, towards vmid
RELEASE = 4e-9                  # feedback divider leaves reset once the tank has its amplitude
PRE_RUN = RELEASE + 16e-9
EDGE = 40e-12

# START
# The preset lies on the side of the lock point towards vmid: above it when the tuning runs lock below vmid,
# below it otherwise, so the corners take both signs. The feedback then starts early with vtune high and late
# with vtune low, so that the frequency error first pushes the phase error further.
START_ERROR = 0.34e-9
START_OFFSET = 0.060            # vtune preset from the whole deck's lock point
MIN_START = (0.3e-9, 0.030)
# The divider's first period after its asynchronous reset release comes short by about this much (51 to
# 56 ps at tt), so the stepped reference edge is placed from it.
FIRST_PERIOD_SHORT = 55e-12
STRETCH = 30                    # reference cycles of the step compared with the model
LINEAR_FROM = 7                 # first cycle of the step whose vtune and frequency give the deck's lock point
SETTLE_CYCLES = 160             # settling run with the testbench's feedback stand-in
LOCK_CYCLES = 10
EXTRA_ERROR = 7.5e-12           # added to the settled error at the start of the ten-cycle run
WHOLE_CYCLES = 90               # step run of the whole path: lock, then the ten judged cycles
FINAL_CYCLES = 3                # last locked cycles whose mean is the whole deck's final offset
PATHS = ("two-run", "whole")
WORKERS = 3                     # ngspice runs at once by default, one thread each
F_REF = 1 / REF_PERIOD

# Divider and detector states preset so that every run starts alike. Nets of transistor cells only.
DIVIDER_PRESETS = {**{f"xfbdiv.q{k}": "0" for k in range(1, 5)}, "xfbdiv.a1": "0",
                   **{f"xfbdiv.a{k}": "VDD" for k in range(2, 5)},
                   **{f"xfbdiv.b{k}": "VDD" for k in range(1, 5)},
                   **{f"xfbdiv.x{k}": "VDD" for k in range(1, 5)}}
PFD_PRESETS = {**{f"xpfd.{n}": "VDD" for n in "xup xdn qbup qbdn updrive dndrive upresb dnresb rstb refb fbb".split()},
               **{f"xpfd.{n}": "0" for n in "upint dnint upbdrive dnbdrive upres dnres rstdrv rst clkref clkfb".split()}}
CML_PRESETS = {"ip": "1.1", "in": "0.8"}  # the divider's balanced operating point starts late


class BenchError(Exception):
    pass


def log(text):
    print(f"# {text}", flush=True)


class Runner:
    """ngspice in one run folder, up to `workers` runs at once, with the time points and CPU time of every run."""

    def __init__(self, run_dir, header, netlist, vdd, corner, workers=WORKERS):
        self.workers = workers
        self.run_dir = Path(run_dir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.corner = corner
        self.costs = []
        self.live = {}
        self.stopped = False
        self.lock = threading.Lock()

    def run(self, deck_text, name, output):
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(deck_text)
        (self.run_dir / output).unlink(missing_ok=True)
        log_path = self.run_dir / f"{name}.log"
        with self.lock:
            if self.stopped:
                raise BenchError(f"{name} not started: another run of the corner failed")
            with open(log_path, "w") as log_file:
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.run_dir,
                                           stdout=log_file, stderr=subprocess.STDOUT)
            self.live[process.pid] = process
        # wait4 gives this child's own CPU time, which os.times cannot while other runs finish beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.live.pop(process.pid, None)
        cpu = usage.ru_utime + usage.ru_stime
        text = log_path.read_text(errors="replace")
        failed = [line for line in text.splitlines()
                  if "aborted" in line or "Timestep too small" in line or "IC on non-existent node" in line
                  or line.startswith("Error") or "could not find" in line]
        if process.returncode != 0 or failed or not (self.run_dir / output).exists():
            raise BenchError(f"ngspice failed in {name}: see {log_path}")
        steps = steps_of(text)
        with self.lock:
            self.costs.append((name, steps, cpu))
        return text, steps, cpu

    def side_by_side(self, jobs):
        """Run independent jobs at once; the first failure stops the runs still going and is raised."""
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = [pool.submit(job) for job in jobs]
            done, _ = wait(futures, return_when=FIRST_EXCEPTION)
            failures = [future.exception() for future in done if future.exception()]
            if failures:
                self.stop()
        if failures:
            raise failures[0]
        return [future.result() for future in futures]

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.live.values():
                process.terminate()


def steps_of(text):
    for line in text.splitlines():
        if line.strip().startswith("No. of Data Rows"):
            return int(line.split(":")[1])
    return -1


def control_levels(band, vdd):
    mask = core.default_mask()
    levels = {f"b{k}": vdd * ((band >> k) & 1) for k in range(4)}
    levels.update({f"m{k}": vdd * ((mask >> k) & 1) for k in range(16)})
    levels.update({"icp0": vdd * ICP_TRIM[0], "icp1": vdd * ICP_TRIM[1]})
    return levels


def code_sources(levels):
    # codes come from logic cells through their own output resistance
    lines = []
    for name, value in levels.items():
        lines += [f"v{name} {name}s 0 {value}", f"r{name} {name}s {name} 1k"]
    return lines


def reference_source(edges, vdd, t_stop):
    """Reference clock behind 100 ohm with 40 ps edges, rising at each given time, falling half a period later."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t - EDGE / 2, 0.0), (t + EDGE / 2, vdd),
                   (t + REF_PERIOD / 2 - EDGE / 2, vdd), (t + REF_PERIOD / 2 + EDGE / 2, 0.0)]
    points.append((max(t_stop, points[-1][0]) + 1e-9, 0.0))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise BenchError("reference edges overlap")
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"vref refs 0 pwl({text})", "rref refs ref 100"]


# ---- TUNING OF THE OSCILLATOR AT THIS CORNER ----

def tuning_deck(runner, band, vtune, output):
    vdd = runner.vdd
    lines = [
        "* oscillator tuning at one band and vtune, and the core's vtune input capacitance",
        f".include {runner.header}",
        f".include {runner.netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven ens 0 {vdd}", "ren ens en 1k",
        f"vvco vcoens 0 {vdd}", "rvco vcoens vco_en 1k",
        f"vtune vtune 0 dc {vtune} ac 1",
        *code_sources(control_levels(band, vdd)),
        "xbias vdd 0 en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi bias",
        "xvco vdd 0 tank_p tank_n ct vtune b0 b1 b2 b3 "
        + " ".join(f"m{k}" for k in range(16)) + " vco_en ib_vco vco_core",
        "xcoil vdd 0 tank_p tank_n ct coil",
        "xdiv vdd 0 tank_p tank_n ib_cml ip in qp qn div2_cml",
        "* LOADS",
        "* the lane buffers' inputs, and the bias inputs of the blocks left out",
        "xwip ip 0 cparasitic c=18f", "xwin in 0 cparasitic c=18f",
        "xwqp qp 0 cparasitic c=18f", "xwqn qn 0 cparasitic c=18f",
        "xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=1u",
        "xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdmon ib_mon ib_mon 0 0 sg13_lv_nmos w=2u l=0.5u",
        ".ic v(tank_p)=0.65 v(tank_n)=0.55",
        ".option method=trap",
        ".control",
        "ac lin 1 10meg 10meg",
        "print imag(i(vtune))",
        f"tran 1p {TUNE_RUN:.1e} 0 {MAX_STEP}",
        f"wrdata {output} v(tank_p)-v(tank_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tune(runner, band, vtune):
    """Frequency at one band and vtune, and the core's capacitance at vtune (small signal, 10 MHz)."""
    name = f"tune_b{band}_v{vtune:.3f}"
    text, _, _ = runner.run(tuning_deck(runner, band, vtune, f"{name}.txt"), name, f"{name}.txt")
    found = re.search(r"imag\(i\(vtune\)\)\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"no vtune admittance in the tuning run at band {band}, vtune {vtune}")
    capacitance = abs(float(found[1])) / (2 * np.pi * 10e6)
    t, waves = measure.read_wrdata(runner.run_dir / f"{name}.txt", ["vd"])
    edges = measure.crossings(t, waves["vd"], 0.0, "rise")
    edges = edges[edges > TUNE_RUN / 2]
    if edges.size < 20:
        raise BenchError(f"oscillator did not run at band {band}, vtune {vtune} V")
    return (edges.size - 1) / (edges[-1] - edges[0]), capacitance


class Tuning:
    """Band by the logic's binary search at vmid, then f(vtune) as a quadratic near 6.4 GHz."""

    def __init__(self, runner):
        self.points = {}
        vmid = runner.vdd / 2

        def f_at(band, vtune):
            key = (band, round(vtune, 4))
            if key not in self.points:
                self.points[key] = tune(runner, band, vtune)
                log(f"tuning run: band {band}, vtune {vtune:.3f} V, {self.points[key][0] / 1e9:.4f} GHz, "
                    f"vtune input {self.points[key][1] * 1e15:.0f} fF ({sim.kind(runner.netlist)})")
            return self.points[key][0]

        def all_at(band, volts):
            missing = [v for v in volts if (band, round(v, 4)) not in self.points]
            runner.side_by_side([lambda v=v: f_at(band, v) for v in missing])
            return np.array([f_at(band, v) for v in volts])

        band = 0
        for bit in (8, 4, 2, 1):
            # a higher code adds capacitance and lowers the frequency
            if f_at(band | bit, vmid) > F_TARGET:
                band |= bit
        if band < 15 and abs(f_at(band + 1, vmid) - F_TARGET) < abs(f_at(band, vmid) - F_TARGET):
            band += 1
        self.band = band
        volts = np.array(TUNE_POINTS) * runner.vdd / 1.2
        freqs = all_at(band, volts)
        self.fit = np.polyfit(volts, freqs, 2)
        roots = [r.real for r in np.roots(self.fit - [0, 0, F_TARGET])
                 if abs(r.imag) < 1e-9 and 0.25 * runner.vdd <= r.real <= 0.75 * runner.vdd]
        if not roots:
            raise BenchError(f"band {band} does not reach 6.4 GHz inside the window")
        self.vlock = float(min(roots, key=lambda r: abs(r - vmid)))
        self.kvco = float(np.polyval(np.polyder(self.fit), self.vlock))
        if self.kvco <= 0:
            raise BenchError(f"Kvco of {self.kvco / 1e6:.0f} MHz/V at the lock point")
        caps = [self.points[(band, round(v, 4))][1] for v in volts]
        self.c_vtune = float(np.interp(self.vlock, volts, caps))

    def frequency(self, vtune):
        return float(np.polyval(self.fit, vtune))


# ---- PUMP CURRENT AND FILTER AT THIS CORNER ----

def pump_deck(runner, vout):
    vdd = runner.vdd
    lines = [
        "* pump currents from the bias cell, out held at the lock point",
        f".include {runner.header}",
        f".include {runner.netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven ens 0 {vdd}", "ren ens en 1k",
        "vhold holds 0 0", "rhold holds hold 1k",
        *code_sources({"icp0": vdd * ICP_TRIM[0], "icp1": vdd * ICP_TRIM[1],
                       "up": vdd, "upb": 0, "dn": 0, "dnb": vdd}),
        "xbias vdd 0 en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi bias",
        "xcp vdd 0 up upb dn dnb ib_cp hold vmid out cp",
        f"vout out 0 {vout:.5f}",
        "* LOADS",
        "xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u",
        "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=1u",
        "xdmon ib_mon ib_mon 0 0 sg13_lv_nmos w=2u l=0.5u",
        ".option rshunt=1e12",
        ".control",
        "op",
        "print i(vout)",
        "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
        "op",
        "print i(vout)",
        "echo done > pump_done.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pump_currents(runner, vout):
    text, _, _ = runner.run(pump_deck(runner, vout), "pump_current", "pump_done.txt")
    values = [float(v) for v in re.findall(r"i\(vout\)\s*=\s*(\S+)", text)]
    if len(values) != 2:
        raise BenchError("the pump run printed no currents")
    # the UP current flows into the holding source, the DN current out of it
    icp_up, icp_dn = values[0], -values[1]
    if not (icp_up > 0 and icp_dn > 0):
        raise BenchError(f"pump currents of the wrong sign: up {icp_up:.3e} A, dn {icp_dn:.3e} A")
    return icp_up, icp_dn


PULSE_ERRORS = (0.0, 0.1e-9, 0.3e-9, -0.1e-9, -0.3e-9)  # feedback lag of each pair of reference cycles


def pulse_deck(runner, vlock, c_vtune, tie=False, shunt=True):
    """Detector and pump into the real filter, fed pairs of cycles with fixed phase errors."""
    vdd = runner.vdd
    ref = [2e-9 + REF_PERIOD * k for k in range(2 * len(PULSE_ERRORS))]
    fb = [t + PULSE_ERRORS[k // 2] for k, t in enumerate(ref)]
    t_stop = ref[-1] + REF_PERIOD
    feedback = [line.replace("ref", "fb") for line in reference_source(fb, vdd, t_stop)]
    lines = [
        "* charge that the detector and pump move into the filter at fixed phase errors",
        f".include {runner.header}",
        f".include {runner.netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven ens 0 {vdd}", "ren ens en 1k",
        "vhold holds 0 0", "rhold holds hold 1k",
        *code_sources({"icp0": vdd * ICP_TRIM[0], "icp1": vdd * ICP_TRIM[1]}),
        *reference_source(ref, vdd, t_stop), *feedback,
        "xbias vdd 0 en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi bias",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb ib_cp hold vmid out cp",
        "vsense out cpout 0",
        "xlpf vdd 0 cpout vtune hold vmid lpf",
        "xmon vdd 0 vtune ib_mon vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi vtune_mon",
        f"cvco vtune 0 {c_vtune:.4e}",
        "xwref ref 0 cparasitic c=20f", "xwfb fb 0 cparasitic c=15f",
        "xwvt vtune 0 cparasitic c=15f", "xwcp cpout 0 cparasitic c=10f",
        "xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u",
        "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=1u",
        *([f"vset set 0 dc {vlock:.5f}", "rset set cpout 1e9"] if tie else
          [f".ic v(xlpf.n1)={vlock:.5f} v(cpout)={vlock:.5f} v(vtune)={vlock:.5f}"]),
        ".option method=trap rshunt=1e12" if shunt else ".option method=trap",
        ".control",
        f"tran 1p {t_stop:.6e} 0 5p",
        "wrdata pulse.txt i(vsense)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ref


def pulse_currents(runner, vlock, c_vtune):
    """Charge per picosecond of phase error, up and down, as the filter receives it from the detector and pump."""
    # The operating point with the filter held by .ic was not found at fast_cold, and with the filter tied
    # to the lock point through 1 Gohm it was not found at tt, so the tie is the second try. The tie leaks
    # under 1 pA near lock; every node also has 1 Tohm to ground. With C2 in the filter the tie failed at
    # fast_cold too, and was found without the 1 Tohm shunts, which is the third try.
    tries = [("pump_pulse", {}, ""),
             ("pump_pulse_tie", {"tie": True}, "with the filter tied to the lock point"),
             ("pump_pulse_tie_plain", {"tie": True, "shunt": False}, "tied, without the 1 Tohm shunts")]
    for index, (name, options, _) in enumerate(tries):
        try:
            deck, ref = pulse_deck(runner, vlock, c_vtune, **options)
            runner.run(deck, name, "pulse.txt")
            break
        except BenchError as error:
            if index == len(tries) - 1:
                raise
            log(f"run {name}: {error}; again {tries[index + 1][2]}")
    t, waves = measure.read_wrdata(runner.run_dir / "pulse.txt", ["i"])
    charges = []
    for k in range(len(PULSE_ERRORS)):
        # the second cycle of each pair, from just before its reference edge
        start, end = ref[2 * k + 1] - 1e-9, ref[2 * k + 1] + REF_PERIOD - 1e-9
        inside = (t >= start) & (t <= end)
        charges.append(float(np.trapezoid(waves["i"][inside], t[inside])))
    q = dict(zip(PULSE_ERRORS, charges))
    icp_up = (q[0.3e-9] - q[0.1e-9]) / 0.2e-9
    icp_dn = -(q[-0.3e-9] - q[-0.1e-9]) / 0.2e-9
    if not (icp_up > 0 and icp_dn > 0):
        raise BenchError(f"pulse charges of the wrong sign: {charges}")
    log("pump_pulse charge per cycle at feedback lags " + ", ".join(
        f"{e * 1e12:+.0f} ps: {c * 1e15:+.1f} fC" for e, c in q.items()))
    return icp_up, icp_dn


def filter_deck(runner, band, vlock):
    vdd = runner.vdd
    lines = [
        "* filter transimpedance with the pump, the core and the monitor on it",
        f".include {runner.header}",
        f".include {runner.netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven ens 0 {vdd}", "ren ens en 1k",
        f"vvco vcoens 0 {vdd}", "rvco vcoens vco_en 1k",
        "vhold holds 0 0", "rhold holds hold 1k",
        *code_sources({**control_levels(band, vdd), "up": 0, "upb": vdd, "dn": 0, "dnb": vdd}),
        "xbias vdd 0 en icp0 icp1 ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi vacc_lo vacc_hi bias",
        "xcp vdd 0 up upb dn dnb ib_cp hold vmid cpout cp",
        "xlpf vdd 0 cpout vtune hold vmid lpf",
        "xmon vdd 0 vtune ib_mon vref_lo vref_hi vacc_lo vacc_hi vt_lo vt_hi va_lo va_hi vtune_mon",
        "xvco vdd 0 tank_p tank_n ct vtune b0 b1 b2 b3 "
        + " ".join(f"m{k}" for k in range(16)) + " vco_en ib_vco vco_core",
        "xcoil vdd 0 tank_p tank_n ct coil",
        "xwvt vtune 0 cparasitic c=15f", "xwcp cpout 0 cparasitic c=10f",
        "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=1u",
        "* the pump node held at the lock point for DC only",
        f"vdc dc 0 {vlock:.5f}", "ldc dc cpout 1e4",
        "iac 0 cpout dc 0 ac 1",
        ".control",
        "ac dec 20 10k 2g",
        "wrdata filter_ac.txt real(v(vtune)) imag(v(vtune)) real(v(cpout)) imag(v(cpout))",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_fit(runner, band, vlock):
    from model import fit_measured
    runner.run(filter_deck(runner, band, vlock), "filter_ac", "filter_ac.txt")
    f, waves = measure.read_wrdata(runner.run_dir / "filter_ac.txt", ["zr", "zi", "inr", "ini"])
    z = waves["zr"] + 1j * waves["zi"]
    z_in = waves["inr"] + 1j * waves["ini"]
    try:
        return fit_measured(f, z, z_in)
    except ValueError as error:
        raise BenchError(f"filter fit: {error}") from None


# ---- THE WHOLE DECK ----

def whole_deck(runner, band, ref_edges, t_stop, state, output, stop_at_fb=False, held=False):
    """Whole transistor deck. state holds the filter voltages at time zero (n1, cpout, vtune).

    held keeps the dividers in reset, so that the detector stays idle and vtune stays at its preset."""
    vdd = runner.vdd
    ics = [f"v(xtop.xlpf.n1)={state[0]:.5f}", f"v(xtop.cpout)={state[1]:.5f}", f"v(vtune)={state[2]:.5f}",
           "v(tank_p)=0.65", "v(tank_n)=0.55"]
    for node, value in {**DIVIDER_PRESETS, **PFD_PRESETS, **CML_PRESETS}.items():
        ics.append(f"v(xtop.{node})={value.replace('VDD', str(vdd))}")
    lines = [
        "* whole PLL deck from preset codes, filter voltages and divider states",
        f".include {runner.header}",
        f".include {runner.netlist}",
        f".include {ROOT / 'benches' / 'pll_top.sp'}",
        f"vdd vdd 0 {vdd}",
        *reference_source(ref_edges, vdd, t_stop),
        "vrst rsts 0 0" if held else f"vrst rsts 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {vdd})",
        "rrst rsts rst_n 1k",
        f"ven ens 0 {vdd}", "ren ens en 1k",
        "vhold holds 0 0", "rhold holds hold 1k",
        f"vvco vcoens 0 {vdd}", "rvco vcoens vco_en 1k",
        *code_sources(control_levels(band, vdd)),
        "xtop vdd 0 ref rst_n en icp0 icp1 hold vco_en b0 b1 b2 b3 "
        + " ".join(f"m{k}" for k in range(16))
        + " vtune fb out_i outb_i out_q outb_q fb2 clk_ctl vt_lo vt_hi va_lo va_hi tank_p tank_n pll_top",
        "* LANE AND LOGIC LOADS",
        "cli out_i 0 150f", "clib outb_i 0 150f", "clq out_q 0 150f", "clqb outb_q 0 150f",
        "cfb2 fb2 0 10f", "cclk clk_ctl 0 10f",
        "cvl vt_lo 0 5f", "cvh vt_hi 0 5f", "cal va_lo 0 5f", "cah va_hi 0 5f",
        ".ic " + " ".join(ics),
        ".option method=trap",
        ".control",
        "save v(ref) v(fb) v(tank_p) v(tank_n) v(vtune) v(vdd) i(vdd) v(xtop.cpout) v(xtop.xlpf.n1)",
        # the pre-run needs only the first feedback edge, so it stops there
        f"stop when v(fb) > {vdd / 2}" if stop_at_fb else "",
        f"tran 1p {t_stop:.6e} 0 {MAX_STEP}",
        f"wrdata {output} v(ref) v(fb) v(tank_p)-v(tank_n) v(vtune) v(vdd) i(vdd) v(xtop.cpout) v(xtop.xlpf.n1)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


WAVES = ["ref", "fb", "tank", "vtune", "vdd", "ivdd", "cpout", "n1"]


def first_feedback_edge(runner, band, state, name):
    """Pre-run with the reference held low: the whole deck runs alike until the first comparison."""
    output = f"{name}.txt"
    _, _, cpu = runner.run(whole_deck(runner, band, [], PRE_RUN, state, output, stop_at_fb=True), name, output)
    t, waves = measure.read_wrdata(runner.run_dir / output, WAVES)
    edges = measure.crossings(t, waves["fb"], runner.vdd / 2, "rise")
    edges = edges[edges > RELEASE]
    if edges.size == 0:
        raise BenchError(f"no feedback edge in {name}")
    log(f"run {name}: whole deck ({sim.kind(runner.netlist)}), first feedback edge at {edges[0] * 1e9:.4f} ns, CPU {cpu:.0f} s")
    return float(edges[0])


def second_feedback_edge(runner, band, state, t1, name):
    """Pre-run with the first reference edge on the divider's first edge, to the divider's second edge."""
    t_stop = t1 + 1.2 * REF_PERIOD
    output = f"{name}.txt"
    _, _, cpu = runner.run(whole_deck(runner, band, [t1], t_stop, state, output), name, output)
    t, waves = measure.read_wrdata(runner.run_dir / output, WAVES)
    edges = measure.crossings(t, waves["fb"], runner.vdd / 2, "rise")
    edges = edges[edges > RELEASE]
    if edges.size < 2:
        raise BenchError(f"no second feedback edge in {name}")
    log(f"run {name}: whole deck ({sim.kind(runner.netlist)}), second feedback edge at {edges[1] * 1e9:.4f} ns, CPU {cpu:.0f} s")
    return float(edges[1])


def transistor_run(runner, band, state, ref_edges, cycles, name):
    """Whole deck from state with the given reference edges; errors from the second comparison on."""
    t_stop = ref_edges[1] + (cycles + 0.3) * REF_PERIOD
    output = f"{name}.txt"
    _, steps, cpu = runner.run(whole_deck(runner, band, ref_edges, t_stop, state, output), name, output)
    t, waves = measure.read_wrdata(runner.run_dir / output, WAVES)
    ref = measure.crossings(t, waves["ref"], runner.vdd / 2, "rise")
    fb = measure.crossings(t, waves["fb"], runner.vdd / 2, "rise")
    if ref.size < cycles + 2:
        raise BenchError(f"only {ref.size} reference edges in {name}")
    errors = measure.phase_errors(ref, fb, REF_PERIOD)
    np.savetxt(runner.run_dir / f"{name}_phase_error.txt", np.column_stack([ref, errors]), header="t_ref_s error_s")
    log(f"run {name}: whole deck ({sim.kind(runner.netlist)}), {ref.size - 1} reference cycles after the first comparison, "
        f"{steps} time points, CPU {cpu:.0f} s")
    log(f"{name} phase error by reference cycle, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    return t, waves, ref, fb, errors


# ---- TUNING OF THE WHOLE DECK ----

def deck_frequency(runner, band, vtune, name):
    """Oscillator frequency of the whole deck at a held vtune, and mean vtune over the counted cycles."""
    output = f"{name}.txt"
    _, _, cpu = runner.run(whole_deck(runner, band, [], DECK_TUNE_RUN, (vtune,) * 3, output, held=True),
                           name, output)
    t, waves = measure.read_wrdata(runner.run_dir / output, WAVES)
    edges = measure.crossings(t, waves["tank"], 0.0, "rise")
    edges = edges[edges > DECK_TUNE_RUN / 2]
    if edges.size < 20:
        raise BenchError(f"the whole deck's oscillator did not run in {name}")
    inside = (t >= edges[0]) & (t <= edges[-1])
    v_mean = float(np.trapezoid(waves["vtune"][inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    log(f"run {name}: whole deck with the dividers in reset ({sim.kind(runner.netlist)}), vtune {v_mean:.4f} V, "
        f"{frequency / 1e9:.4f} GHz, CPU {cpu:.0f} s")
    return v_mean, frequency


class DeckTuning:
    """Lock point and Kvco of the whole deck, from two held-vtune runs at the tuning runs' band."""

    def __init__(self, runner, tuning, side):
        volts = (tuning.vlock, tuning.vlock + side * DECK_TUNE_SPAN)
        points = runner.side_by_side([lambda k=k, v=v: deck_frequency(runner, tuning.band, v, f"deck_tune_{k}")
                                      for k, v in enumerate(volts)])
        (v_a, f_a), (v_b, f_b) = points
        self.kvco = (f_b - f_a) / (v_b - v_a)
        if self.kvco <= 0:
            raise BenchError(f"the whole deck's Kvco came out {self.kvco / 1e6:.0f} MHz/V")
        self.vlock = float(v_a + (F_TARGET - f_a) / self.kvco)
        if not 0.25 * runner.vdd <= self.vlock <= 0.75 * runner.vdd:
            raise BenchError(f"the whole deck reaches 6.4 GHz at {self.vlock:.3f} V, outside the window")

    def frequency(self, vtune):
        return F_TARGET + self.kvco * (vtune - self.vlock)


# ---- SETTLING RUN WITH THE FEEDBACK STAND-IN ----

def settle_deck(runner, fit, c_vtune, ref_edges, fb_first, state, t_stop):
    vdd = runner.vdd
    f_fb = np.polyval(fit, state[2]) / DIVIDE
    start_cycles = 1.0 - fb_first * f_fb
    if not 0.5 < start_cycles < 1.0:
        raise BenchError("the stand-in's first feedback edge must come within half a period")
    ics = [f"v(xtop.xlpf.n1)={state[0]:.5f}", f"v(xtop.cpout)={state[1]:.5f}", f"v(vtune)={state[2]:.5f}",
           f"v(xtop.xvco.cyc)={start_cycles:.6f}"]
    for node, value in PFD_PRESETS.items():
        ics.append(f"v(xtop.{node})={value.replace('VDD', str(vdd))}")
    # quadratic about the preset, as the stand-in takes it
    v0 = state[2]
    k2 = fit[0]
    k1 = 2 * fit[0] * v0 + fit[1]
    f0 = np.polyval(fit, v0)
    lines = [
        "* settling run: transistor detector, pump, filter, bias and monitor around the feedback stand-in",
        f".include {runner.header}",
        f".include {runner.netlist}",
        f".include {ROOT / 'benches' / 'pll_top.sp'}",
        f".include {ROOT / 'benches' / 'behave' / 'vco_fb.sp'}",
        f".param fb_f0={f0:.9e} fb_k1={k1:.6e} fb_k2={k2:.6e} fb_v0={v0:.6f} fb_cvt={c_vtune:.4e}",
        f"vdd vdd 0 {vdd}",
        *reference_source(ref_edges, vdd, t_stop),
        f"vrst rsts 0 {vdd}", "rrst rsts rst_n 1k",
        f"ven ens 0 {vdd}", "ren ens en 1k",
        "vhold holds 0 0", "rhold holds hold 1k",
        *code_sources({"icp0": vdd * ICP_TRIM[0], "icp1": vdd * ICP_TRIM[1]}),
        "xtop vdd 0 ref rst_n en icp0 icp1 hold vtune fb fb2 clk_ctl vt_lo vt_hi va_lo va_hi pll_settle",
        "cfb2 fb2 0 10f", "cclk clk_ctl 0 10f",
        "cvl vt_lo 0 5f", "cvh vt_hi 0 5f", "cal va_lo 0 5f", "cah va_hi 0 5f",
        ".ic " + " ".join(ics),
        ".option method=trap",
        ".control",
        "save v(ref) v(fb) v(vtune) v(xtop.cpout) v(xtop.xlpf.n1)",
        f"tran 1p {t_stop:.6e} 0 50p",
        "wrdata settle.txt v(ref) v(fb) v(vtune) v(xtop.cpout) v(xtop.xlpf.n1)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settling_run(runner, fit, c_vtune, state, e0):
    t_first = 1.5e-9
    edges = t_first + REF_PERIOD * np.arange(SETTLE_CYCLES + 1)
    t_stop = edges[-1] + 0.3 * REF_PERIOD
    _, steps, cpu = runner.run(settle_deck(runner, fit, c_vtune, edges, t_first + e0, state, t_stop),
                               "settle", "settle.txt")
    t, waves = measure.read_wrdata(runner.run_dir / "settle.txt", ["ref", "fb", "vtune", "cpout", "n1"])
    ref = measure.crossings(t, waves["ref"], runner.vdd / 2, "rise")
    fb = measure.crossings(t, waves["fb"], runner.vdd / 2, "rise")
    errors = measure.phase_errors(ref, fb, REF_PERIOD)
    np.savetxt(runner.run_dir / "settle_phase_error.txt", np.column_stack([ref, errors]), header="t_ref_s error_s")
    # filter state half a cycle before the last comparison
    t_state = ref[-1] - REF_PERIOD / 2
    state = tuple(float(np.interp(t_state, t, waves[k])) for k in ("n1", "cpout", "vtune"))
    log(f"run settle: transistor detector, pump, filter, bias and monitor with the testbench's feedback stand-in "
        f"({sim.kind(runner.netlist)}), {ref.size - 1} reference cycles, {steps} time points, CPU {cpu:.0f} s")
    log("settle phase error every tenth reference cycle, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors[::10]))
    return errors, state


# ---- THE BENCH ----

def start_of(runner, tuning):
    """Sign of the vtune preset from its lock point, and the stepped feedback error that goes with it."""
    side = 1.0 if tuning.vlock < runner.vdd / 2 else -1.0
    return side, -side * START_ERROR


def step_run(runner, band, deck, start, e_target, cycles):
    """Step of the whole deck: the first reference edge on the divider's first edge, the stepped edge next."""
    t1 = first_feedback_edge(runner, band, start, "pre_step")
    period = DIVIDE / deck.frequency(start[2]) - FIRST_PERIOD_SHORT
    edges = [t1, t1 + period - e_target]
    edges += [edges[1] + REF_PERIOD * k for k in range(1, cycles + 1)]
    return transistor_run(runner, band, start, edges, cycles, "step")


def lock_runs(runner, band, fit, c_vtune, start, e_target):
    """Settling run with the stand-in, then ten cycles of the whole deck from the settled state."""
    settle_errors, settled = settling_run(runner, fit, c_vtune, start, e_target)
    e_settled = float(np.mean(settle_errors[-LOCK_CYCLES:]))
    log(f"settle: last ten cycles within {abs(measure.worst_abs(settle_errors[-LOCK_CYCLES:])) * 1e12:.1f} ps, "
        f"mean {e_settled * 1e12:.2f} ps, vtune {settled[2]:.4f} V (run settle)")

    # At slow_hot the divider's first period moved by 110 ps between the step's start and the settled one,
    # so the second edge is found by a second pre-run rather than predicted.
    t1 = first_feedback_edge(runner, band, settled, "pre_lock")
    t2 = second_feedback_edge(runner, band, settled, t1, "pre_lock_second")
    target = e_settled + np.sign(e_target) * EXTRA_ERROR
    edges = [t1, t2 - target]
    edges += [edges[1] + REF_PERIOD * k for k in range(1, LOCK_CYCLES + 1)]
    t, waves, ref, _, errors = transistor_run(runner, band, settled, edges, LOCK_CYCLES, "lock")
    log(f"lock: start {errors[1] * 1e12:.1f} ps, {(errors[1] - e_settled) * 1e12:+.1f} ps from the settled error")
    return e_settled, (t, waves, ref[1:LOCK_CYCLES + 2], errors[1:LOCK_CYCLES + 1])


def locked_figures(runner, kvco, locked):
    """Figures of ten locked reference cycles of the whole deck: ref holds their eleven edges."""
    t, waves, ref, errors = locked
    osc_edges = measure.crossings(t, waves["tank"], 0.0, "rise")
    start, end = ref[0], ref[-1]
    figures = {
        "lock_err_ps": abs(measure.worst_abs(errors)) * 1e12,
        "cycles_per_ref": measure.cycles_between(osc_edges, start, end) / LOCK_CYCLES,
        "power_mw": measure.average_power(t, waves["vdd"], waves["ivdd"], start, end) * 1e3,
    }

    # SPUR FROM THE LOCKED CYCLES
    # The oscillator's phase at each of its edges carries the loop's last settling, several hundred times
    # the tones. A quadratic trend left 5 dB of it in the 200 MHz tone at tt; from a cubic on, the tones
    # held within 0.8 dB, and the bench fits a quartic.
    edges = osc_edges[(osc_edges >= start) & (osc_edges <= end)]
    f_mean = (edges.size - 1) / (edges[-1] - edges[0])
    phase = 2 * np.pi * (np.arange(edges.size) - f_mean * (edges - edges[0]))
    deviation = measure.tone_amplitudes(edges, phase, F_REF, (1, 2), degree=4)
    inside = (t >= start) & (t <= end)
    ripple = measure.tone_amplitudes(t[inside], waves["vtune"][inside], F_REF, (1, 2), degree=4)
    for n in (1, 2):
        figures[f"loop_spur{n}_dbc"] = measure.sideband_dbc(deviation[n - 1])
        figures[f"loop_spur{n}_vtune_dbc"] = measure.sideband_dbc(kvco * ripple[n - 1] / (n * F_REF))
    log(f"spur over the locked cycles: the oscillator's phase {deviation[0] * 1e3:.3f} and "
        f"{deviation[1] * 1e3:.3f} mrad peak at 200 and 400 MHz, {figures['loop_spur1_dbc']:.1f} and "
        f"{figures['loop_spur2_dbc']:.1f} dBc; vtune's ripple {ripple[0] * 1e6:.1f} and {ripple[1] * 1e6:.1f} uV "
        f"peak, with the deck's {kvco / 1e6:.0f} MHz/V {figures['loop_spur1_vtune_dbc']:.1f} and "
        f"{figures['loop_spur2_vtune_dbc']:.1f} dBc")
    return figures


def run_bench(runner, path):
    started = time.monotonic()
    tuning = Tuning(runner)
    band = tuning.band
    side, e_target = start_of(runner, tuning)
    deck = DeckTuning(runner, tuning, side)
    vpreset = deck.vlock + side * START_OFFSET
    log(f"preset: band {band}, mask 0x{core.default_mask():04x} ({core.K_SEL} pairs), lock point {tuning.vlock:.4f} V "
        f"and Kvco {tuning.kvco / 1e6:.0f} MHz/V from the tuning runs, {deck.vlock:.4f} V and "
        f"{deck.kvco / 1e6:.0f} MHz/V from runs deck_tune_0 and deck_tune_1, vtune preset {vpreset:.4f} V, "
        f"stepped feedback error {e_target * 1e12:+.0f} ps, core vtune input {tuning.c_vtune * 1e15:.0f} fF "
        f"({sim.kind(runner.netlist)})")
    start = (vpreset, vpreset, vpreset)

    # INDEPENDENT RUNS SIDE BY SIDE
    cycles = STRETCH if path == "two-run" else WHOLE_CYCLES
    jobs = [lambda: step_run(runner, band, deck, start, e_target, cycles),
            lambda: model_runs(runner, tuning, band, deck.vlock)]
    if path == "two-run":
        # the stand-in moved onto the whole deck's own lock point
        fit = tuning.fit.copy()
        fit[2] += F_TARGET - np.polyval(fit, deck.vlock)
        jobs.append(lambda: lock_runs(runner, band, fit, tuning.c_vtune, start, e_target))
    results = runner.side_by_side(jobs)
    (t, waves, ref, fb, errors), model_parts = results[:2]

    # STEP
    step = errors[1:cycles + 2]
    e0 = float(step[0])
    if abs(e0) < MIN_START[0] or np.sign(e0) != np.sign(e_target):
        raise BenchError(f"the step started at {e0 * 1e12:.1f} ps, not beyond {MIN_START[0] * 1e12:.0f} ps "
                         f"with the chosen sign")
    first_period = float(fb[np.argmin(np.abs(fb - ref[1]))] - fb[np.argmin(np.abs(fb - ref[0]))])
    osc_edges = measure.crossings(t, waves["tank"], 0.0, "rise")
    f_start = measure.cycles_between(osc_edges, ref[0], ref[1]) / (ref[1] - ref[0])

    # lock point of the whole deck, from its oscillator's cycles against mean vtune in each reference cycle
    f_cycle, v_cycle = [], []
    for a, b in zip(ref[1:STRETCH + 1], ref[2:STRETCH + 2]):
        inside = (t >= a) & (t <= b)
        f_cycle.append(measure.cycles_between(osc_edges, a, b) / (b - a))
        v_cycle.append(np.trapezoid(waves["vtune"][inside], t[inside]) / (b - a))
    # the first cycles' wide pulses swing vtune over the curved part of the varactor, so they are left out
    used = slice(LINEAR_FROM, None)
    step_fit = np.polyfit(v_cycle[used], f_cycle[used], 1)
    v_lock_step = float((F_TARGET - step_fit[1]) / step_fit[0])
    if not (step_fit[0] > 0 and 0.25 * runner.vdd <= v_lock_step <= 0.75 * runner.vdd):
        raise BenchError("the whole deck's own tuning does not reach 6.4 GHz inside the window in run step")
    log(f"step: first comparison {errors[0] * 1e12:.1f} ps, stepped comparison {e0 * 1e12:.1f} ps, divider's "
        f"first period {first_period * 1e9:.4f} ns, oscillator {(f_start - F_TARGET) / 1e6:+.2f} MHz from 6.4 GHz "
        f"before the stepped comparison; from cycle {LINEAR_FROM + 1} on, over vtune {min(v_cycle[used]):.3f} to "
        f"{max(v_cycle[used]):.3f} V, the whole deck reaches 6.4 GHz at {v_lock_step:.4f} V with "
        f"{step_fit[0] / 1e6:.0f} MHz/V ({(v_lock_step - deck.vlock) * 1e3:+.1f} mV from runs deck_tune), so the "
        f"preset is {(vpreset - v_lock_step) * 1e3:+.1f} mV off it (run step)")
    if abs(vpreset - v_lock_step) < MIN_START[1] or np.sign(vpreset - v_lock_step) != side:
        raise BenchError(f"vtune preset only {(vpreset - v_lock_step) * 1e3:+.1f} mV off the deck's lock point")
    correction = measure.correction(step[0], step[LOCK_CYCLES])

    # LOCKED CYCLES
    if path == "two-run":
        e_settled, locked = results[2]
        lock_run = "lock"
    else:
        tail = errors[cycles - LOCK_CYCLES + 1:cycles + 1]
        e_settled = float(np.mean(tail))
        locked = (t, waves, ref[cycles - LOCK_CYCLES + 1:cycles + 2], tail)
        lock_run = "step"
    # At slow_hot the whole deck held -15.4 ps where the stand-in settled at +1.5 ps, so the step's final
    # offset is taken from the whole deck's own locked cycles.
    e_final = float(np.mean(locked[3][-FINAL_CYCLES:]))
    figures = {"correction_ps": correction * 1e12, **locked_figures(runner, deck.kvco, locked)}
    log(f"lock_err_ps, cycles_per_ref, power_mw and the spurs come from run {lock_run}, correction_ps from run step")
    extra = {
        "start_err_ps": e0 * 1e12,
        "start_dv_mv": (vpreset - v_lock_step) * 1e3,
        "start_df_mhz": (f_start - F_TARGET) / 1e6,
        "settled_err_ps": e_settled * 1e12,
        "final_err_ps": e_final * 1e12,
        "lock_start_err_ps": locked[3][0] * 1e12,
        "vtune_lock_v": v_lock_step,
        "band_code": band,
        "kvco_mhz_v": tuning.kvco / 1e6,
        "kvco_deck_mhz_v": deck.kvco / 1e6,
    }
    for name, value in {**figures, **extra}.items():
        print(f"{name} = {value:.6g}", flush=True)

    # MODEL from the deck's own start
    error, model_extra = model_comparison(runner, model_parts, deck.kvco, step[:STRETCH + 1], f_start - F_TARGET,
                                          deck.vlock, e_final, lock_run)
    for name, value in {"model_err_pct": error, **model_extra}.items():
        print(f"{name} = {value:.6g}", flush=True)
    log(f"wall time of the corner {time.monotonic() - started:.0f} s")


def model_runs(runner, tuning, band, vlock):
    """Pump currents, DC and per unit of phase error, and the filter's fit, at the whole deck's lock point."""
    dc = pump_currents(runner, vlock)
    pulse = pulse_currents(runner, vlock, tuning.c_vtune)
    filt = filter_fit(runner, band, vlock)
    return dc, pulse, filt


def model_comparison(runner, parts, kvco, step, df0, vlock, offset, offset_run):
    from model import Loop
    (dc_up, dc_dn), (icp_up, icp_dn), filt = parts
    # the loop takes charge per unit of phase error, which the DC currents overstate
    loop = Loop(0.5 * (icp_up + icp_dn), kvco, filt)
    bandwidth, margin = loop.crossover()
    log(f"model: Icp up {icp_up * 1e6:.1f} uA, down {icp_dn * 1e6:.1f} uA from the charge per pulse (run "
        f"pump_pulse), against {dc_up * 1e6:.1f} and {dc_dn * 1e6:.1f} uA DC (run pump_current), {filt!r} fitted "
        f"within {filt.fit_error * 100:.2f}% (run filter_ac), Kvco {kvco / 1e6:.0f} MHz/V (runs deck_tune); "
        f"{bandwidth / 1e6:.2f} MHz, {margin:.1f} deg")
    # The model starts from the deck's frequency error in hertz, so that its own Kvco does not scale it. It
    # runs three stretches, so that its time scale can be fitted, and then to its own final offset.
    dv0 = df0 / kvco
    _, e_model, _ = loop.step(float(step[0]), dv0, 3 * STRETCH + 1, vlock=vlock, icp_up=icp_up, icp_dn=icp_dn)
    _, e_final, _ = loop.step(float(step[0]), dv0, 400, vlock=vlock, icp_up=icp_up, icp_dn=icp_dn)
    model_offset = float(np.mean(e_final[-LOCK_CYCLES:]))
    gap = measure.response_gap(step, offset, e_model, model_offset, STRETCH)
    model = e_model[:step.size]
    np.savetxt(runner.run_dir / "model_step.txt", np.column_stack([step, model, model - model_offset + offset]),
               header="transistor_s model_s model_on_transistor_offset_s")
    log(f"model against run step over {STRETCH} cycles from {step[0] * 1e12:.1f} ps and {df0 / 1e6:+.2f} MHz: "
        f"time scale {gap['scale']:.3f}, first zero crossing {gap['zero_ref']:.2f} against "
        f"{gap['zero_other']:.2f} cycles, overshoot {gap['overshoot_ref'] * 1e12:.1f} against "
        f"{gap['overshoot_other'] * 1e12:.1f} ps, gaps " + ", ".join(f"{k} {v * 100:.1f}%" for k, v in gap["gaps"].items())
        + f"; final offsets {offset * 1e12:.2f} (last {FINAL_CYCLES} cycles of run {offset_run}) and "
        f"{model_offset * 1e12:.2f} ps (model)")
    extra = {"model_bw_mhz": bandwidth / 1e6, "model_pm_deg": margin,
             "icp_up_ua": icp_up * 1e6, "icp_dn_ua": icp_dn * 1e6, "icp_dc_up_ua": dc_up * 1e6,
             "icp_dc_dn_ua": dc_dn * 1e6}
    return gap["error"] * 100, extra


def run_cost(runner, t_stop):
    """Time points and CPU time of a stretch of the whole deck from the preset, for the cost record."""
    tuning = Tuning(runner)
    state = (tuning.vlock,) * 3
    edges = [5e-9 + REF_PERIOD * k for k in range(int(t_stop / REF_PERIOD) + 1)]
    _, steps, cpu = runner.run(whole_deck(runner, tuning.band, edges, t_stop, state, "cost.txt"), "cost", "cost.txt")
    log(f"run cost: whole deck ({sim.kind(runner.netlist)}), {t_stop * 1e9:.0f} ns from band {tuning.band} and vtune {tuning.vlock:.4f} V")
    return {"cost_steps": steps, "cost_cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design run outside sign-off at this corner")
    parser.add_argument("--run", help="run folder for a design run")
    parser.add_argument("--path", choices=PATHS,
                        help="two-run: settling with the feedback stand-in, then ten cycles of the whole deck; "
                             "whole: the step run of the whole deck on to lock and ten cycles more")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs at once (default %(default)s)")
    parser.add_argument("--cost-ns", type=float, help="only time this many ns of the whole deck")
    args = parser.parse_args()

    if args.corner:
        try:
            inp = sim.from_corner("loop", args.corner, args.run)
        except sim.SimError as error:
            raise SystemExit(f"loop: {error}")
        run_dir, header, netlist, vdd, corner = inp.run_dir, inp.header, inp.netlist, inp.vdd, inp.corner
        log(f"design run at {corner}")
    else:
        try:
            run_dir = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise SystemExit(f"loop: {missing} is not set; give --corner for a design run")
        log(f"sign-off run at {corner}")
    if not args.cost_ns and not args.path:
        parser.error("give --path, as the recorded cost of the loop decides it")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    runner = Runner(run_dir, header, netlist, vdd, corner, args.jobs)
    try:
        if args.cost_ns:
            for name, value in run_cost(runner, args.cost_ns * 1e-9).items():
                print(f"{name} = {value:.6g}")
        else:
            run_bench(runner, args.path)
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    finally:
        total_steps = sum(max(s, 0) for _, s, _ in runner.costs)
        total_cpu = sum(c for _, _, c in runner.costs)
        log("cost by run (time points, CPU s): "
            + ", ".join(f"{name} {steps} {cpu:.0f}" for name, steps, cpu in runner.costs))
        log(f"cost of the corner: {len(runner.costs)} runs, {total_steps} time points, CPU {total_cpu:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
