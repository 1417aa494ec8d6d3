#!/usr/bin/env python3
"""Closed-loop bench: the whole PLL deck settles from preset codes and voltages with a phase error."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "pfd", "cp", "lpf", "vco_core", "coil", "div2_cml", "cml2cmos", "div16_tspc", "div2_clk", "vtune_mon"]

REF_PERIOD = 5e-9
F_TARGET = 6.4e9
PAIRS = 15                      # mask m0..m14, inside K_MIN..K_MAX
CYCLES = 40                     # reference cycles after the first comparison
LAST = 10                       # cycles judged at the end, and cycles of correction at the start
FIRST = 1                       # comparison that holds the starting error
MAX_STEP = "3p"                 # 52 steps for each 6.4 GHz cycle at least
TUNE_RUN = 10e-9                # oscillator tuning runs: start-up, then 30 cycles counted
# The feedback divider leaves reset once the tank has its amplitude. Its reset is asynchronous to the lane
# clock, so its first edge comes early by part of a clock cycle (58 to 86 ps here). The first reference edge
# is placed on that edge, so the first comparison moves no charge, and the loop starts at the second
# comparison with the feedback early by that much.
RELEASE = 4e-9
PRE_RUN = RELEASE + 16e-9       # the lane buffers' self-bias takes up to 15 ns at slow_hot
KIND = "schematic"
BEHAVE = set()

# Divider and detector states preset so that every run starts alike. Nets of transistor cells only.
PRESETS = {
    "div16_tspc": {**{f"xfbdiv.q{k}": "0" for k in range(1, 5)}, "xfbdiv.a1": "0",
                   **{f"xfbdiv.a{k}": "VDD" for k in range(2, 5)},
                   **{f"xfbdiv.b{k}": "VDD" for k in range(1, 5)},
                   **{f"xfbdiv.x{k}": "VDD" for k in range(1, 5)}},
    "pfd": {**{f"xpfd.{n}": "VDD" for n in "xup xdn qbup qbdn updrive dndrive upresb dnresb rstb refb fbb".split()},
            **{f"xpfd.{n}": "0" for n in "upint dnint upbdrive dnbdrive upres dnres rstdrv rst clkref clkfb".split()}},
    # the divider's operating point is balanced, and it starts late from there
    "div2_cml": {"ip": "1.1", "in": "0.8"},
}


class BenchError(Exception):
    pass


def log(text):
    print(f"# {text}", flush=True)


def control_levels(band, pairs, vdd):
    levels = {f"b{k}": vdd * ((band >> k) & 1) for k in range(4)}
    levels.update({f"m{k}": vdd * (k < pairs) for k in range(16)})
    return levels


def code_sources(levels):
    # codes come from logic cells through their own output resistance
    lines = []
    for name, value in levels.items():
        lines += [f"v{name} {name}s 0 {value}", f"r{name} {name}s {name} 1k"]
    return lines


def ngspice(deck_text, name, run_dir, output):
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    (run_dir / output).unlink(missing_ok=True)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (run_dir / f"{name}.log").write_text(text)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    failed = [line for line in text.splitlines()
              if "aborted" in line or "Timestep too small" in line or "IC on non-existent node" in line]
    if done.returncode != 0 or failed or not (run_dir / output).exists():
        raise BenchError(f"ngspice failed in {name}: see {run_dir / (name + '.log')}")
    return text, cpu


def steps_of(text):
    for line in text.splitlines():
        if line.strip().startswith("No. of Data Rows"):
            return int(line.split(":")[1])
    return -1


# ---- TUNING OF THE OSCILLATOR AT THIS CORNER ----

def tuning_deck(header, netlist, band, vtune, vdd):
    levels = control_levels(band, PAIRS, vdd)
    lines = [
        "* oscillator tuning at one band and vtune",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven ens 0 {vdd}", "ren ens en 1k",
        f"vvco vcoens 0 {vdd}", "rvco vcoens vco_en 1k",
        f"vtune vtune 0 {vtune}",
        *code_sources(levels),
        "xbias vdd 0 en ib_cp ib_vco ib_cml ib_buf ib_mon vmid vref_lo vref_hi bias",
        "xvco vdd 0 tank_p tank_n ct vtune b0 b1 b2 b3 "
        + " ".join(f"m{k}" for k in range(16)) + " vco_en ib_vco vco_core",
        "xcoil vdd 0 tank_p tank_n ct coil",
        "xdiv vdd 0 tank_p tank_n ib_cml ip in qp qn div2_cml",
        "* the lane buffers' inputs, and the bias inputs of the blocks left out",
        "xwip ip 0 cparasitic c=18f", "xwin in 0 cparasitic c=18f",
        "xwqp qp 0 cparasitic c=18f", "xwqn qn 0 cparasitic c=18f",
        "xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=1u",
        "xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdmon ib_mon ib_mon 0 0 sg13_lv_nmos w=2u l=0.5u",
        ".ic v(tank_p)=0.65 v(tank_n)=0.55",
        ".option method=trap",
        ".control",
        f"tran 1p {TUNE_RUN:.1e} 0 {MAX_STEP}",
        "wrdata tuning.txt v(tank_p)-v(tank_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def frequency(run_dir, header, netlist, band, vtune, vdd):
    ngspice(tuning_deck(header, netlist, band, vtune, vdd), f"tune_b{band}_v{vtune:.3f}", run_dir, "tuning.txt")
    t, waves = measure.read_wrdata(run_dir / "tuning.txt", ["vd"])
    edges = measure.crossings(t, waves["vd"], 0.0, "rise")
    edges = edges[edges > TUNE_RUN / 2]
    if edges.size < 20:
        raise BenchError(f"oscillator did not run at band {band}, vtune {vtune} V")
    return (edges.size - 1) / (edges[-1] - edges[0])


def preset(run_dir, header, netlist, vdd):
    """Band nearest 6.4 GHz at vmid, by the logic's own binary search, then vtune for 6.4 GHz."""
    cache = {}

    def f_at(band, vtune):
        key = (band, round(vtune, 4))
        if key not in cache:
            cache[key] = frequency(run_dir, header, netlist, band, vtune, vdd)
            log(f"tuning run: band {band}, vtune {vtune:.3f} V, {cache[key] / 1e9:.4f} GHz ({KIND})")
        return cache[key]

    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        # a higher code adds capacitance and lowers the frequency
        if f_at(trial, 0.6) > F_TARGET:
            band = trial
    if band < 15 and abs(f_at(band + 1, 0.6) - F_TARGET) < abs(f_at(band, 0.6) - F_TARGET):
        band += 1
    volts = np.array([0.45, 0.6, 0.75])
    freqs = np.array([f_at(band, v) for v in volts])
    fit = np.polyfit(volts, freqs - F_TARGET, 2)
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and 0.3 <= r.real <= 0.9]
    if not roots:
        raise BenchError(f"band {band} does not reach 6.4 GHz within vtune 0.3 to 0.9 V")
    vtune = min(roots, key=lambda r: abs(r - 0.6))
    kvco = np.polyval(np.polyder(fit), vtune)
    return band, float(vtune), float(kvco)


# ---- THE WHOLE DECK ----

def loop_deck(header, netlist, band, vtune, vdd, t_ref1, t_stop):
    levels = control_levels(band, PAIRS, vdd)
    # ports of pll_top take the bench's own net names
    ics = [f"v(xtop.xlpf.n1)={vtune:.5f}", f"v(xtop.cpout)={vtune:.5f}", f"v(vtune)={vtune:.5f}",
           "v(tank_p)=0.65", "v(tank_n)=0.55"]
    for cell, nodes in PRESETS.items():
        if cell in BEHAVE:
            continue
        for node, value in nodes.items():
            ics.append(f"v(xtop.{node})={value.replace('VDD', str(vdd))}")
    t_edge = 40e-12
    ref = (f"vref refs 0 pulse(0 {vdd} {t_ref1 - t_edge / 2:.6e} {t_edge:.1e} {t_edge:.1e} "
           f"{REF_PERIOD / 2 - t_edge:.6e} {REF_PERIOD:.6e})")
    lines = [
        "* whole PLL deck from preset codes, vtune and divider states",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'pll_top.sp'}",
        f"vdd vdd 0 {vdd}",
        ref, "rref refs ref 100",
        f"vrst rsts 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 40e-12:.4e} {vdd})", "rrst rsts rst_n 1k",
        f"ven ens 0 {vdd}", "ren ens en 1k",
        "vhold holds 0 0", "rhold holds hold 1k",
        f"vvco vcoens 0 {vdd}", "rvco vcoens vco_en 1k",
        *code_sources(levels),
        "xtop vdd 0 ref rst_n en hold vco_en b0 b1 b2 b3 "
        + " ".join(f"m{k}" for k in range(16))
        + " vtune fb out_i outb_i out_q outb_q fb2 clk_ctl vt_lo vt_hi tank_p tank_n pll_top",
        "* LANE LOADS",
        "cli out_i 0 150f", "clib outb_i 0 150f", "clq out_q 0 150f", "clqb outb_q 0 150f",
        "cfb2 fb2 0 10f", "cclk clk_ctl 0 10f", "cvl vt_lo 0 5f", "cvh vt_hi 0 5f",
        ".ic " + " ".join(ics),
        ".option method=trap",
        ".control",
        "save v(ref) v(fb) v(tank_p) v(tank_n) v(vtune) v(vdd) i(vdd)",
        # the pre-run needs only the first feedback edge, so it stops there
        f"stop when v(fb) > {vdd / 2}" if t_ref1 > t_stop else "",
        f"tran 1p {t_stop:.6e} 0 {MAX_STEP}",
        "wrdata loop.txt v(ref) v(fb) v(tank_p)-v(tank_n) v(vtune) v(vdd) i(vdd)",
        "rusage totiter tottime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


WAVES = ["ref", "fb", "tank", "vtune", "vdd", "ivdd"]


def run_loop(run_dir, header, netlist, vdd, cycles):
    band, vtune, kvco = preset(run_dir, header, netlist, vdd)
    log(f"preset: band {band}, vtune {vtune:.4f} V for 6.4 GHz, Kvco {kvco / 1e6:.0f} MHz/V there, "
        f"mask of {PAIRS} pairs (tuning runs, {KIND})")

    # first feedback edge with the reference held low: the whole deck runs alike until the first comparison
    text, cpu = ngspice(loop_deck(header, netlist, band, vtune, vdd, 1.0, PRE_RUN), "pre_run", run_dir, "loop.txt")
    t, waves = measure.read_wrdata(run_dir / "loop.txt", WAVES)
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > RELEASE]
    if fb_edges.size == 0:
        raise BenchError("no feedback edge in the pre-run")
    t_ref1 = fb_edges[0]
    log(f"pre-run: first feedback edge at {fb_edges[0] * 1e9:.4f} ns, CPU {cpu:.0f} s")

    t_stop = t_ref1 + (cycles + 0.5) * REF_PERIOD
    text, cpu = ngspice(loop_deck(header, netlist, band, vtune, vdd, t_ref1, t_stop), "loop", run_dir, "loop.txt")
    steps = steps_of(text)
    t, waves = measure.read_wrdata(run_dir / "loop.txt", WAVES)

    ref_edges = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges < t[-1] - REF_PERIOD / 2]
    if cycles < FIRST + 2 * LAST:
        raise BenchError(f"{cycles} cycles leave no room for {LAST} cycles of correction and {LAST} of lock")
    if ref_edges.size < cycles:
        raise BenchError(f"only {ref_edges.size} reference edges in the run")
    errors = measure.phase_errors(ref_edges, fb_edges, REF_PERIOD)
    np.savetxt(run_dir / "phase_error.txt", np.column_stack([ref_edges, errors]), header="t_ref_s error_s")

    last = slice(errors.size - LAST, errors.size)
    osc_edges = measure.crossings(t, waves["tank"], 0.0, "rise")
    cycles_per_ref = measure.cycles_between(osc_edges, ref_edges[-LAST - 1], ref_edges[-1]) / LAST
    figures = {
        "lock_err_ps": abs(measure.worst_abs(errors[last])) * 1e12,
        "cycles_per_ref": cycles_per_ref,
        "correction_ps": measure.correction(errors[FIRST], errors[FIRST + LAST]) * 1e12,
        "power_mw": measure.average_power(t, waves["vdd"], waves["ivdd"], ref_edges[-LAST - 1], ref_edges[-1]) * 1e3,
    }
    extra = {
        "start_err_ps": errors[FIRST] * 1e12,
        "static_err_ps": float(np.mean(errors[last])) * 1e12,
        "vtune_preset_v": vtune,
        "vtune_end_v": float(np.interp(ref_edges[-1], t, waves["vtune"])),
        "band_code": band,
        "kvco_mhz_v": kvco / 1e6,
        "loop_steps": steps,
        "loop_cpu_s": cpu,
    }
    log(f"run loop: whole deck ({KIND}), {cycles} reference cycles, {steps} time points, "
        f"CPU {cpu:.0f} s; every figure below comes from it")
    log("phase error by reference cycle, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    return figures, extra


def run_cost(run_dir, header, netlist, vdd, t_stop):
    band, vtune, kvco = preset(run_dir, header, netlist, vdd)
    text, cpu = ngspice(loop_deck(header, netlist, band, vtune, vdd, 5e-9, t_stop), "cost", run_dir, "loop.txt")
    log(f"run cost: whole deck ({KIND}), {t_stop * 1e9:.0f} ns from preset band {band} and vtune {vtune:.4f} V")
    print(f"cost_steps = {steps_of(text)}")
    print(f"cost_cpu_s = {cpu:.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design run outside sign-off at this corner")
    parser.add_argument("--behave", default="", help="comma-separated blocks to take from benches/behave")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--run", help="run folder for a design run")
    parser.add_argument("--cost-ns", type=float, help="only time this many ns of the whole deck")
    args = parser.parse_args()

    if args.corner:
        run_dir = Path(args.run or ROOT / "build" / "run" / "loop" / args.corner).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        header = run_dir / "header.spice"
        header.write_text(subprocess.run([sys.executable, str(ROOT / "benches" / "corner.py"), args.corner],
                                         check=True, capture_output=True, text=True).stdout)
        behave = {b for b in args.behave.split(",") if b}
        unknown = behave - set(CELLS)
        if unknown:
            raise SystemExit(f"loop: no such block {sorted(unknown)}")
        parts = []
        for cell in CELLS:
            source = ROOT / "benches" / "behave" / f"{cell}.sp" if cell in behave else ROOT / "cells" / f"{cell}.sp"
            parts.append(source.read_text())
        netlist = run_dir / "cells.spice"
        netlist.write_text("\n".join(parts))
        subprocess.run(["bash", str(ROOT / "benches" / "spiceinit.sh"), str(run_dir)], check=True)
        os.environ["SPICE_USERINIT_DIR"] = str(run_dir)
        vdd = float(header.read_text().split(".param vdd=")[1].split()[0])
        global KIND
        BEHAVE.update(behave)
        if behave:
            KIND = "schematic with behavioural " + ", ".join(sorted(behave))
        log(f"design run at {args.corner}; behavioural blocks: {', '.join(sorted(behave)) or 'none'}")
    else:
        try:
            run_dir = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"loop: {missing} is not set; give --corner for a design run")
        log(f"sign-off run at {os.environ.get('SIGNOFF_CORNER', '?')}")

    try:
        if args.cost_ns:
            return run_cost(run_dir, header, netlist, vdd, args.cost_ns * 1e-9)
        figures, extra = run_loop(run_dir, header, netlist, vdd, args.cycles)
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in {**figures, **extra}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
