#!/usr/bin/env python3
"""Mask search of production test on the oscillator core under the kit's mismatch."""
import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import osc_noise  # noqa: E402
import sim  # noqa: E402
from model import search  # noqa: E402
from model.netlist import spice_number  # noqa: E402

SEEDS = tuple(range(1, 11))     # kit mismatch seeds, one part each
BASIS = (0x03FF, 0xFC0F)        # together every unit; units 0 to 3 in both
CHECK_RANDOM = 2                # random masks a seed on the transistors, beside the chosen one
AGREEMENT = 0.20                # model against a check run, share of the noise power
STORED_ICP = 1                  # the bring-up's default pump code, stored with the mask
OFFSET_HZ = 1e6
TARGET_HZ = 6.4e9
# Each estimate here runs 16 kicks 2.6 cycles apart after 12 cycles of settling, against 24 kicks 4.6 cycles
# apart after 24 by default, which saves about 50 s of its 175 s. The resolution run repeats one mask with
# the kicks 3.6 cycles apart, so the resolution is that of this setting.
ESTIMATE = {"kicks": 16, "spacing_cycles": 2, "settle_cycles": 12, "instants": 16}
RESOLUTION = {**ESTIMATE, "spacing_cycles": 3}
FIT_INSTANTS = 16               # operating points over one cycle for the units' threshold and mobility
# One phase-noise reading at 1 MHz averages about B * T = 10 kHz * 0.2 s = 2000 independent looks at the
# noise, so its spread is 4.34 dB / sqrt(2000) = 0.1 dB. Fixture and drift only add to it, so the search
# meets a tester at least this noisy.
REPEATABILITY_DB = 0.1
# The kit's mismatch leaves the oxide trap count fixed. The assumed spread takes one trap per 90,000 nm2 of
# gate on average, Poisson in number ("Low Noise Integrated Circuits and Systems Using Nano-Scale MOSFETs
# and Intelligent Post-Fabrication Selection", Section 1.6); it goes to the log only.
TRAP_AREA_NM2 = 9e4
TRAP_DRAWS = 20


class SelectError(Exception):
    pass


def log(text):
    print(f"# {text}", flush=True)


def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---- BAND ----

def band_margin(band, found, target=TARGET_HZ):
    """How far every band may move together before a neighbour comes nearer the target than this band."""
    neighbours = [other for other in (band - 1, band + 1) if other in found]
    if band not in found or not neighbours:
        raise SelectError(f"the band pick measured band {band} or its neighbours too few times")
    step = min(abs(found[band] - found[other]) for other in neighbours)
    return step / 2 - abs(found[band] - target)


# ---- RUNS ----

def seed_dir(run_dir, seed):
    path = Path(run_dir) / f"seed{seed}"
    path.mkdir(parents=True, exist_ok=True)
    return path


def noise_run(inp, header, seed, band, vtune, mask, tag, setting=ESTIMATE, fm_from=None):
    return osc_noise.estimate(seed_dir(inp.run_dir, seed), header, inp.netlist, inp.vdd, band, vtune, mask,
                              OFFSET_HZ, tag=tag, fm_from=fm_from, **setting)


def power(dbc):
    value = float(dbc)
    if not np.isfinite(value):
        raise SelectError(f"noise of {dbc} dBc/Hz is not a number")
    return 10 ** (value / 10)


def unit_powers(result, mask):
    """Noise power of each enabled unit in one estimate; an enabled unit with none fails."""
    sources = result["sources"]
    units = {}
    for unit in range(search.UNITS):
        name = f"pair {unit}"
        if (mask >> unit) & 1:
            if name not in sources:
                raise SelectError(f"the estimate of mask 0x{mask:04X} gives unit {unit} no contribution")
            units[unit] = power(sources[name])
            if units[unit] <= 0:
                raise SelectError(f"unit {unit} of mask 0x{mask:04X} contributes no noise")
        elif name in sources:
            raise SelectError(f"the estimate of mask 0x{mask:04X} names disabled unit {unit} as a pair")
    return units


def rest_power(result):
    """Everything in an estimate but the enabled pairs: tank, varactors, bank, tail, disabled pairs, loads."""
    rest = sum(power(value) for group, value in result["sources"].items() if not osc_noise.PAIR.fullmatch(group))
    total = sum(power(value) for value in result["sources"].values())
    if abs(total / power(result["pn_dbc"]) - 1) > 1e-6:
        raise SelectError(f"the sources add up to {search.db(total):.2f} dBc/Hz, the estimate is "
                          f"{result['pn_dbc']:.2f} dBc/Hz")
    return rest


# ---- UNITS' THRESHOLD AND MOBILITY ----

def core_devices(bench):
    """The two cross-coupled devices of every unit, by unit, gate net and flattened path."""
    groups = osc_noise.device_groups(bench.leaves, "xvco", bench.core_ports, bench.mask,
                                     bench.driven | {"tank_p", "tank_n", "ct"})
    found = []
    for leaf in bench.leaves:
        group = groups.get(leaf.path, "")
        if osc_noise.PAIR.fullmatch(group) and osc_noise.is_mos(leaf) and leaf.nets[1] in ("tank_p", "tank_n") \
                and "0" in (leaf.nets[0], leaf.nets[2]):
            found.append((int(group.split()[1]), leaf.nets[1], leaf.path))
    found.sort()
    expected = [(unit, gate) for unit in range(search.UNITS) for gate in ("tank_n", "tank_p")]
    if [(unit, gate) for unit, gate, _ in found] != expected:
        raise SelectError(f"the core holds {len(found)} cross-coupled devices, not one on each tank net a unit")
    return found


def cycle_instants(raw_path, count=FIT_INSTANTS):
    """Tank voltages at evenly spaced instants of the last whole cycle of a main run."""
    raw = osc_noise.read_raw(raw_path)
    keep = np.append(np.diff(raw["time"]) > 0, True)
    t, tank_p, tank_n = raw["time"][keep], raw["v(tank_p)"][keep], raw["v(tank_n)"][keep]
    rises = measure.crossings(t, tank_p - tank_n, 0.0, "rise")
    if rises.size < 2:
        raise SelectError(f"{raw_path} holds no whole cycle")
    times = rises[-2] + (rises[-1] - rises[-2]) * np.arange(count) / count
    return np.interp(times, t, tank_p), np.interp(times, t, tank_n)


OP_VALUES = ("ids", "gm", "gds")
KIT_VALUES = ("delvto", "factuo", "l")


def operating_points(run_dir, header, netlist, vdd, band, vtune, held_p, held_n):
    """Current, transconductance and output conductance of every core device with the tank held at each
    instant, and the kit's threshold shift, mobility factor and length of each, all units enabled."""
    bench = osc_noise.build_bench(header, netlist, vdd, band, vtune, (1 << search.UNITS) - 1)
    devices = core_devices(bench)
    names = [f"@n.{path}.nsg13_lv_nmos" for _, _, path in devices]
    lines = osc_noise.bench_lines(bench, [f"vhp tank_p 0 dc {held_p[0]:.6f}", f"vhn tank_n 0 dc {held_n[0]:.6f}"])
    lines += [".control", "op"]
    lines += ["print " + " ".join(f"{name}[{value}]" for value in KIT_VALUES) for name in names]
    for p, n in zip(held_p, held_n):
        lines += [f"alter vhp dc = {p:.6f}", f"alter vhn dc = {n:.6f}", "op"]
        lines += ["print " + " ".join(f"{name}[{value}]" for value in OP_VALUES) for name in names]
    lines += [".endc"]
    # sim.ngspice keeps ngspice's notes on standard error apart, which would otherwise split printed lines
    text, cpu = sim.ngspice("* unit fit\n" + "\n".join(lines) + "\n.end\n", "unit_fit", run_dir)
    return devices, parse_operating_points(text, names, len(held_p)), cpu


def parse_operating_points(text, names, instants):
    values = [(name, value) for name, value in osc_noise.print_values(text) if name.startswith("@n.")]
    expected = [f"{name}[{value}]".lower() for name in names for value in KIT_VALUES]
    expected += [f"{name}[{value}]".lower() for _ in range(instants) for name in names for value in OP_VALUES]
    if [name for name, _ in values] != expected:
        raise SelectError(f"the unit fit printed {len(values)} device values, expected {len(expected)} in order")
    numbers = np.array([value for _, value in values])
    kit = numbers[:len(names) * len(KIT_VALUES)].reshape(len(names), len(KIT_VALUES))
    op = numbers[len(names) * len(KIT_VALUES):].reshape(instants, len(names), len(OP_VALUES))
    return {"ids": np.abs(op[:, :, 0]), "gm": op[:, :, 1], "gds": op[:, :, 2],
            "delvto": kit[:, 0], "factuo": kit[:, 1], "l": kit[:, 2]}


def fit_devices(ids, gm, side):
    """Threshold shift and mobility factor of each device against the mean device of its side.

    A device carries u * (I(t) - G(t) * dvt), with I and G the mean current and transconductance of the
    devices on its gate net at each instant; u and u * dvt come from least squares over the instants."""
    ids, gm, side = np.asarray(ids, dtype=float), np.asarray(gm, dtype=float), np.asarray(side)
    if ids.ndim != 2 or ids.shape != gm.shape or side.shape != (ids.shape[1],) or ids.shape[0] < 3:
        raise SelectError("the unit fit needs three or more instants of every device's current and gm")
    if not (np.all(np.isfinite(ids)) and np.all(np.isfinite(gm))):
        raise SelectError("a device's current or gm is not a number")
    mobility, threshold, residual = (np.zeros(ids.shape[1]) for _ in range(3))
    for device in range(ids.shape[1]):
        same = side == side[device]
        mean_current, mean_gm = ids[:, same].mean(axis=1), gm[:, same].mean(axis=1)
        design = np.column_stack([mean_current, -mean_gm])
        (scale, product), *_ = np.linalg.lstsq(design, ids[:, device], rcond=None)
        if not scale > 0:
            raise SelectError(f"device {device} fits no positive mobility")
        mobility[device], threshold[device] = scale, product / scale
        residual[device] = np.sqrt(np.mean((ids[:, device] - design @ [scale, product]) ** 2)) / ids[:, device].mean()
    return mobility, threshold, residual


def unit_lines(units, side, mobility, threshold, ids, gm, gds):
    """Each unit's mean current over the cycle, and its change per volt of a common shift of the tank."""
    units, side = np.asarray(units), np.asarray(side)
    ids, gm, gds = (np.asarray(a, dtype=float) for a in (ids, gm, gds))
    strength, slope = np.zeros(search.UNITS), np.zeros(search.UNITS)
    for device, unit in enumerate(units):
        same = side == side[device]
        mean_current, mean_gm = ids[:, same].mean(), gm[:, same].mean()
        strength[unit] += mobility[device] * (mean_current - mean_gm * threshold[device])
        # a common shift moves gate and drain together, the source stays on vss
        slope[unit] += mobility[device] * (mean_gm + gds[:, same].mean())
    return strength, slope


# ---- MODEL OF A MASK ----

def build_model(runs, strength, slope):
    """The array model from the basis estimates and the units' currents.

    A unit's noise in its basis runs, with the current it carries there, gives the exponent over all units
    and its own power at the mean unit current. A unit in both runs takes the mean of its two powers; the
    difference of its two readings against the model's gives how well the split carries a unit across masks."""
    split = search.ArrayModel(strength, slope, np.ones(search.UNITS), 1.0, 0.0)
    seen = {}
    for mask, result in runs:
        relative = split.currents([mask])[0]
        for unit, value in unit_powers(result, mask).items():
            seen.setdefault(unit, []).append((relative[unit], value))
    missing = [unit for unit in range(search.UNITS) if unit not in seen]
    if missing:
        raise SelectError(f"no basis mask enables units {missing}")
    points = [point for unit in sorted(seen) for point in seen[unit]]
    exponent, correlation = search.fit_exponent([c for c, _ in points], [p for _, p in points])
    quiet = np.array([np.mean([p / c ** exponent for c, p in seen[unit]]) for unit in range(search.UNITS)])
    carried = {unit: (search.db(values[1][1] / values[0][1]), exponent * search.db(values[1][0] / values[0][0]))
               for unit, values in seen.items() if len(values) == 2}
    rests = [rest_power(result) for _, result in runs]
    model = search.ArrayModel(strength, slope, quiet, exponent, float(np.mean(rests)))
    return model, {"exponent": exponent, "correlation": correlation, "carried": carried, "rests": rests}


def additive_gain(runs):
    """Best mask over the mean mask if each unit's noise in its basis run held in every mask."""
    found = {}
    for mask, result in runs:
        for unit, value in unit_powers(result, mask).items():
            found.setdefault(unit, []).append(value)
    units = np.array([np.mean(found[unit]) for unit in range(search.UNITS)])
    totals = search.mask_matrix(search.all_masks()) @ units
    return search.db(totals.mean() / totals.min())


def random_masks(seed, exclude, count=CHECK_RANDOM):
    rng = np.random.default_rng([seed, 2])
    masks = search.all_masks()
    picked = []
    while len(picked) < count:
        mask = masks[int(rng.integers(len(masks)))]
        if mask not in picked and mask not in exclude:
            picked.append(mask)
    return picked


def difference_pct(model, check):
    """Model against the check run, in percent of the check run's noise power."""
    if not (model > 0 and check > 0):
        raise SelectError(f"noise powers {model} and {check} must be positive")
    return 100 * abs(model - check) / check


def measured_reader(model, seed, repeatability_db=REPEATABILITY_DB):
    """A production reading of a mask: the model's noise in dBc/Hz with a seeded random error."""
    rng = np.random.default_rng([seed, 1])
    return lambda mask: search.db(model.power(mask)) + repeatability_db * rng.standard_normal()


# ---- ASSUMED TRAP-COUNT SPREAD ----

def gate_areas(netlist):
    """Gate area in nm2 of every MOS device under the core, by its flattened path (xvco.x304)."""
    subckts = osc_noise.parse_netlist(Path(netlist).read_text())
    areas = {}

    def walk(name, prefix):
        for tokens in subckts[name].elements:
            if not tokens[0].startswith("x"):
                continue
            _, model = osc_noise.element_nets(tokens)
            path = f"{prefix}.{tokens[0]}"
            if model in subckts:
                walk(model, path)
            elif "mos" in model:
                params = dict(token.split("=", 1) for token in tokens if "=" in token)
                if "w" not in params or "l" not in params:
                    raise SelectError(f"device {path} gives no w or l")
                areas[path] = spice_number(params["w"]) * spice_number(params["l"]) * 1e18

    walk("vco_core", "xvco")
    return areas


def flicker_split(text, group_of, instants=ESTIMATE["instants"]):
    """Flicker and whole noise power of every pair device at the offset, summed over the instants, by pair.

    The instants count alike here, where the estimate weights them by the ISF, so the flicker share is an
    approximation for the log's figure only."""
    blocks = [block for block in text.split("@@ ")[1:] if block.startswith("dm_offset ")]
    if len(blocks) != instants:
        raise SelectError(f"the noise log holds {len(blocks)} offset blocks, expected {instants}")
    pairs = {}
    for block in blocks:
        values = {}
        for name, value in osc_noise.print_values(block.partition("\n")[2]):
            values[name] = values.get(name, 0.0) + value ** 2
        for name in values:
            if name + "_flicker" not in values:
                continue
            group = osc_noise._group_of_noise_name(name[len("onoise_"):], group_of)
            if group is None or not osc_noise.PAIR.fullmatch(group):
                continue
            device = name[len("onoise_"):].split(".", 1)[1].rsplit(".", 1)[0]
            flicker, whole = pairs.setdefault(group, {}).get(device, (0.0, 0.0))
            pairs[group][device] = (flicker + values[name + "_flicker"], whole + values[name])
    return pairs


def trap_factors(runs, splits, areas, rng):
    """Each unit's noise power scaled by a Poisson trap count on its flicker, one draw per device.

    A unit's slow parts (all but the white part near the carrier) carry its flicker, in the share that
    flicker has in its devices' noise at the offset."""
    factors = np.zeros(search.UNITS)
    for unit in range(search.UNITS):
        index = next(k for k, (mask, _) in enumerate(runs) if (mask >> unit) & 1)
        mask, result = runs[index]
        name = f"pair {unit}"
        devices = splits[index].get(name)
        if not devices:
            raise SelectError(f"the noise log of mask 0x{mask:04X} holds no device of unit {unit}")
        slow = sum(10 ** (value / 10) for key, value in result["parts"][name].items() if key != "white")
        flicker = sum(f for f, _ in devices.values())
        if not flicker > 0:
            raise SelectError(f"unit {unit} shows no flicker noise")
        share = flicker / sum(whole for _, whole in devices.values())
        draw = 0.0
        for device, (value, _) in devices.items():
            if device not in areas:
                raise SelectError(f"no gate area for {device}")
            mean = areas[device] / TRAP_AREA_NM2
            draw += value / flicker * rng.poisson(mean) / mean
        factors[unit] = 1 + slow * share * (draw - 1) / power(result["sources"][name])
    return factors


def trap_gain(inp, header, seed, band, vtune, runs, model):
    """Median over draws of the trap counts of the best mask's gain over the mean mask, and the lowest and
    highest flicker share of a unit."""
    areas = gate_areas(inp.netlist)
    splits = []
    for index, (mask, _) in enumerate(runs):
        bench = osc_noise.build_bench(header, inp.netlist, inp.vdd, band, vtune, mask)
        group_of = osc_noise.device_groups(bench.leaves, "xvco", bench.core_ports, mask,
                                           bench.driven | {"tank_p", "tank_n", "ct"})
        text = (seed_dir(inp.run_dir, seed) / f"basis{index}_noise.log").read_text()
        splits.append(flicker_split(text, group_of))
    rng = np.random.default_rng(seed)
    masks = search.all_masks()
    gains = []
    for _ in range(TRAP_DRAWS):
        factors = np.maximum(trap_factors(runs, splits, areas, rng), 1e-6)
        drawn = search.ArrayModel(model.strength, model.slope, model.quiet * factors, model.exponent, model.rest)
        powers = drawn.powers(masks)
        gains.append(search.db(powers.mean() / powers.min()))
    shares = [sum(f for f, _ in devices.values()) / sum(whole for _, whole in devices.values())
              for split in splits for devices in split.values()]
    return float(np.median(gains)), min(shares), max(shares)


# ---- STORED WORDS IN THE LOG ----

WORD_LINE = re.compile(r"^# (chosen|stored) seed (\d+): mask 0x([0-9A-Fa-f]{4}), icp (\d), word 0x([0-9A-Fa-f]{8})"
                       r"(?: \((chosen|default)\))?$")


def stored_words(text):
    """Chosen and stored mask, icp and word of every seed in a bench log; a word that does not decode fails."""
    words = {}
    for line in text.splitlines():
        if not line.startswith(("# chosen", "# stored")):
            continue
        found = WORD_LINE.fullmatch(line)
        if not found or (found[1] == "stored") != (found[6] is not None):
            raise SelectError(f"garbled word line: {line!r}")
        kind, seed, mask, icp, word = found[1], int(found[2]), int(found[3], 16), int(found[4]), int(found[5], 16)
        if search.decode(word) != (mask, icp):
            raise SelectError(f"seed {seed}: word 0x{word:08X} does not hold mask 0x{mask:04X} and icp {icp}")
        entry = words.setdefault(seed, {})
        if kind in entry:
            raise SelectError(f"seed {seed} has two {kind} lines")
        entry[kind] = (mask, icp, word)
        if kind == "stored":
            entry["source"] = found[6]
    if not words:
        raise SelectError("the log holds no chosen or stored word")
    for seed, entry in words.items():
        if "chosen" not in entry or "stored" not in entry:
            raise SelectError(f"seed {seed} lacks its chosen or its stored line")
        expected = entry["chosen"][0] if entry.pop("source") == "chosen" else search.DEFAULT_MASK
        if entry["stored"][0] != expected:
            raise SelectError(f"seed {seed} stores mask 0x{entry['stored'][0]:04X}, expected 0x{expected:04X}")
    return words


# ---- BENCH ----

def seed_model(inp, header, seed, band, vtune, runs, fit_run):
    """The seed's model, the search on it and the log lines of both, ahead of the check runs."""
    devices, points, cpu = fit_run
    units = [unit for unit, _, _ in devices]
    side = [gate == "tank_p" for _, gate, _ in devices]
    mobility, threshold, residual = fit_devices(points["ids"], points["gm"], side)
    strength, slope = unit_lines(units, side, mobility, threshold, points["ids"], points["gm"], points["gds"])
    model, fitted = build_model(runs, strength, slope)
    log(f"seed {seed} unit fit: threshold {1e3 * threshold.min():+.1f} to {1e3 * threshold.max():+.1f} mV, "
        f"mobility {mobility.min():.3f} to {mobility.max():.3f}, residual at most {100 * residual.max():.2f}% of "
        f"a device's current; against the kit's delvto r = {np.corrcoef(threshold, points['delvto'])[0, 1]:.2f}, "
        f"mobility against factuo/l r = {np.corrcoef(mobility, points['factuo'] / points['l'])[0, 1]:.2f}; "
        f"CPU {cpu:.0f} s")
    relative = strength / strength.mean() - 1
    log(f"seed {seed} unit currents against the mean: "
        + ", ".join(f"{unit} {100 * value:+.2f}%" for unit, value in enumerate(relative)))
    log(f"seed {seed} noise power goes as current to the {fitted['exponent']:.2f} "
        f"(log-log r = {fitted['correlation']:.2f} over the basis units); rest of the oscillator "
        + ", ".join(f"{search.db(r):.2f}" for r in fitted["rests"]) + " dBc/Hz in the two runs")
    log(f"seed {seed} units in both masks, second run against first, estimate and model: "
        + ", ".join(f"unit {unit} {measured:+.3f}/{predicted:+.3f} dB"
                    for unit, (measured, predicted) in fitted["carried"].items()))
    for mask, result in runs:
        log(f"seed {seed} mask 0x{mask:04X}: model {search.db(model.power(mask)):.3f} dBc/Hz against the "
            f"estimate's {result['pn_dbc']:.3f} dBc/Hz")
    masks = search.all_masks()
    powers = model.powers(masks)
    best = int(np.argmin(powers))
    spread = search.db(powers.max() / powers.min())
    log(f"seed {seed} model over all {len(masks)} masks: best 0x{masks[best]:04X} at "
        f"{search.db(powers[best]):.3f} dBc/Hz, spread {spread:.4f} dB, best over mean "
        f"{search.db(powers.mean() / powers[best]):.4f} dB; the units' contributions added as if alone "
        f"would give {additive_gain(runs):.4f} dB")

    picked = search.select(measured_reader(model, seed), seed, REPEATABILITY_DB)
    picked.update(model=model, best_mask=masks[best], best=float(powers[best]), spread_db=spread)
    picked["shortfall_db"] = search.shortfall_db(model.power(picked["chosen"]), picked["best"])
    log(f"seed {seed} search: {picked['evaluations']} distinct masks, {picked['reads']} readings, "
        f"{picked['generations']} generations; chosen 0x{picked['chosen']:04X} read {picked['first_db']:.2f} "
        f"first, {picked['chosen_db']:.2f} on its last readings against {picked['default_db']:.2f} for the default "
        f"(margin {picked['margin_db']:+.2f} dB, repeatability {REPEATABILITY_DB} dB); shortfall "
        f"{picked['shortfall_db']:.4f} dB against the best of all masks on the model")
    picked["trap_gain_db"], low, high = trap_gain(inp, header, seed, band, vtune, runs, model)
    log(f"seed {seed}: flicker {100 * low:.0f} to {100 * high:.0f}% of the pair devices' noise at 1 MHz; with "
        f"an assumed trap-count spread the best mask would gain {picked['trap_gain_db']:.2f} dB over the mean "
        f"mask (median of {TRAP_DRAWS} draws, model without measurement error, not a figure of the bench)")
    return picked


def run(inp, seeds, jobs):
    vtune = inp.vdd / 2
    headers = {seed: inp.mismatch_header(seed) for seed in seeds}
    log(f"{sim.kind(inp.netlist)} at {inp.corner}, vtune {vtune:.3f} V, mismatch seeds {list(seeds)}, basis masks "
        f"{', '.join(f'0x{m:04X}' for m in BASIS)}, estimates of {ESTIMATE['kicks']} kicks "
        f"{ESTIMATE['spacing_cycles'] + osc_noise.GOLDEN:.1f} cycles apart after {ESTIMATE['settle_cycles']} cycles "
        f"and {ESTIMATE['instants']} instants, {jobs} jobs")
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        return run_seeds(inp, seeds, vtune, headers, pool)
    finally:
        pool.shutdown(cancel_futures=True)


def run_seeds(inp, seeds, vtune, headers, pool):
    cost = {}

    # one band for every seed, kept only if no seed's frequency moves by the margin
    first = seeds[0]
    band, found, cost["band pick"] = osc_noise.pick_band(seed_dir(inp.run_dir, first), headers[first], inp.netlist, inp.vdd,
                                               vtune, search.DEFAULT_MASK)
    margin = band_margin(band, found)
    log(f"band {band} from seed {first} (" + ", ".join(f"band {b} {f / 1e9:.4f} GHz" for b, f in sorted(found.items()))
        + f"); the nearest band holds while a seed moves the frequency by less than {margin / 1e6:.1f} MHz, "
        f"CPU {cost['band pick']:.0f} s")

    # Every other seed's pre-run at the band first, a few seconds each, so that a seed that leaves the band
    # stops the bench before the noise runs; the noise runs' own frequencies are checked again below.
    pre_runs = {seed: pool.submit(osc_noise._pre_run, seed_dir(inp.run_dir, seed),
                                  osc_noise.build_bench(headers[seed], inp.netlist, inp.vdd, band, vtune,
                                                        search.DEFAULT_MASK, tag="band_"))
                for seed in seeds[1:]}
    for seed, future in pre_runs.items():
        pre = future.result()
        cost[f"seed {seed} band check"] = pre["cpu"]
        frequency = 1.0 / pre["period"]
        log(f"seed {seed} pre-run: band {band}, {frequency / 1e9:.4f} GHz, {(frequency - found[band]) / 1e6:+.1f} MHz "
            f"from seed {first}, CPU {pre['cpu']:.0f} s")
        if abs(frequency - found[band]) >= margin:
            raise SelectError(f"seed {seed} pre-run at band {band} runs {(frequency - found[band]) / 1e6:+.1f} MHz from "
                              f"seed {first}, beyond the band's margin of {margin / 1e6:.1f} MHz")

    # The first basis run of each part measures the frequency gains, and its other runs borrow them.
    firsts = {pool.submit(noise_run, inp, headers[seed], seed, band, vtune, BASIS[0], "basis0_"): seed
              for seed in seeds}
    basis = {(seed, BASIS[0]): future for future, seed in firsts.items()}
    for future in as_completed(firsts):
        seed = firsts[future]
        basis[(seed, BASIS[1])] = pool.submit(noise_run, inp, headers[seed], seed, band, vtune, BASIS[1], "basis1_",
                                              fm_from=future.result()["fm"])
    chosen, checks, resolution = {}, {}, None
    reference_hz = None
    for seed in seeds:
        runs = [(mask, basis[(seed, mask)].result()) for mask in BASIS]
        cost[f"seed {seed} basis"] = sum(result["cpu_s"] for _, result in runs)
        for mask, result in runs:
            log(f"seed {seed} mask 0x{mask:04X}: {result['pn_dbc']:.3f} dBc/Hz at 1 MHz, "
                f"{result['f_osc_hz'] / 1e9:.4f} GHz, amplitude {result['amplitude_v']:.3f} V, "
                f"array share {result['array_share_pct']:.1f}%, CPU {result['cpu_s']:.0f} s"
                + (f", frequency gains of 0x{BASIS[0]:04X}" if result["fm_lent"] else ""))
        frequency = runs[0][1]["f_osc_hz"]
        reference_hz = reference_hz or frequency
        if abs(frequency - reference_hz) >= margin:
            raise SelectError(f"seed {seed} runs {(frequency - reference_hz) / 1e6:+.1f} MHz from seed {first}, "
                              f"beyond the band's margin of {margin / 1e6:.1f} MHz")
        log(f"seed {seed} runs {(frequency - reference_hz) / 1e6:+.2f} MHz from seed {first} at mask "
            f"0x{BASIS[0]:04X}, so band {band} stays the nearest")
        held_p, held_n = cycle_instants(seed_dir(inp.run_dir, seed) / "basis0_main.raw")
        fit_run = operating_points(seed_dir(inp.run_dir, seed), headers[seed], inp.netlist, inp.vdd, band, vtune,
                                   held_p, held_n)
        cost[f"seed {seed} unit fit"] = fit_run[2]
        picked = seed_model(inp, headers[seed], seed, band, vtune, runs, fit_run)
        picked["basis"] = dict(runs)
        picked["random"] = random_masks(seed, {picked["chosen"], *BASIS})
        fm = runs[0][1]["fm"]
        checks[seed] = [pool.submit(noise_run, inp, headers[seed], seed, band, vtune, mask, f"check{index}_",
                                    fm_from=fm)
                        for index, mask in enumerate([picked["chosen"]] + picked["random"])]
        if resolution is None:
            resolution = (seed, pool.submit(noise_run, inp, headers[seed], seed, band, vtune, picked["chosen"],
                                            "resolution_", RESOLUTION, fm))
        chosen[seed] = picked

    # resolution: the chosen mask of the first seed again, kicks further apart
    seed, future = resolution
    again = future.result()
    first_check = checks[seed][0].result()
    resolution_db = abs(again["pn_dbc"] - first_check["pn_dbc"])
    cost["resolution"] = again["cpu_s"]
    log(f"resolution: seed {seed} mask 0x{chosen[seed]['chosen']:04X} {first_check['pn_dbc']:.3f} dBc/Hz with "
        f"kicks {ESTIMATE['spacing_cycles'] + osc_noise.GOLDEN:.1f} cycles apart, {again['pn_dbc']:.3f} dBc/Hz "
        f"{RESOLUTION['spacing_cycles'] + osc_noise.GOLDEN:.1f} cycles apart; CPU {again['cpu_s']:.0f} s")

    for seed in seeds:
        picked = chosen[seed]
        model = picked["model"]
        results = [future.result() for future in checks[seed]]
        cost[f"seed {seed} checks"] = sum(result["cpu_s"] for result in results)
        masks = [picked["chosen"]] + picked["random"]
        estimated = [power(result["pn_dbc"]) for result in results]
        predicted = [model.power(mask) for mask in masks]
        errors = [difference_pct(p, e) for p, e in zip(predicted, estimated)]
        picked["difference_pct"] = max(errors)
        picked["gain_db"] = search.gain_db(estimated[0], float(np.mean(estimated[1:])))
        picked["model_gain_db"] = search.gain_db(predicted[0], float(np.mean(predicted[1:])))
        for mask, p, e, error, result in zip(masks, predicted, estimated, errors, results):
            log(f"seed {seed} check 0x{mask:04X}: estimate {search.db(e):.3f}, model {search.db(p):.3f} dBc/Hz, "
                f"{error:.2f}% apart, CPU {result['cpu_s']:.0f} s, frequency gains of 0x{BASIS[0]:04X}")
        resolved = "resolved" if abs(picked["gain_db"]) > resolution_db else "not resolved"
        log(f"seed {seed}: chosen mask over the random ones {picked['gain_db']:+.3f} dB on the transistors "
            f"({resolved} at {resolution_db:.3f} dB), {picked['model_gain_db']:+.3f} dB by the model")
        stored = picked["stored"]
        stored_power = estimated[0] if stored == picked["chosen"] else power(picked["basis"][stored]["pn_dbc"])
        log(f"seed {seed}: stored mask at {search.db(stored_power):.3f} dBc/Hz on the transistors, "
            f"{search.db(float(np.mean(estimated[1:])) / stored_power):+.3f} dB over the random masks")
        log(f"chosen seed {seed}: mask 0x{picked['chosen']:04X}, icp {STORED_ICP}, "
            f"word 0x{search.encode(picked['chosen'], STORED_ICP):08X}")
        source = "chosen" if stored == picked["chosen"] and stored != search.DEFAULT_MASK else "default"
        log(f"stored seed {seed}: mask 0x{stored:04X}, icp {STORED_ICP}, "
            f"word 0x{search.encode(stored, STORED_ICP):08X} ({source})")
    log("cost by run, CPU: " + ", ".join(f"{name} {value:.0f} s" for name, value in cost.items()))
    return bench_figures(chosen, resolution_db), chosen


def bench_figures(chosen, resolution_db):
    """Medians over the seeds of the gains and the shortfall, the largest check difference and count."""
    if not chosen:
        raise SelectError("no seed was run")
    if not (np.isfinite(resolution_db) and resolution_db >= 0):
        raise SelectError(f"resolution of {resolution_db} dB")
    seeds = sorted(chosen)
    return {
        "gain_db": float(np.median([chosen[s]["gain_db"] for s in seeds])),
        "resolution_db": float(resolution_db),
        "model_gain_db": float(np.median([chosen[s]["model_gain_db"] for s in seeds])),
        "evaluations": int(max(chosen[s]["evaluations"] for s in seeds)),
        "reads": int(max(chosen[s]["reads"] for s in seeds)),
        "shortfall_db": float(np.median([chosen[s]["shortfall_db"] for s in seeds])),
        "check_error_pct": float(max(chosen[s]["difference_pct"] for s in seeds)),
        "stored_chosen": sum(chosen[s]["stored"] != search.DEFAULT_MASK for s in seeds),
        "seeds": len(seeds),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design run outside sign-off at this corner")
    parser.add_argument("--run", help="run folder of a design run")
    parser.add_argument("--jobs", type=int, default=1, help="estimates at once, one ngspice each")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first N of the ten mismatch seeds")
    args = parser.parse_args()
    if not 1 <= args.seeds <= len(SEEDS) or args.jobs < 1:
        parser.error(f"--seeds takes 1 to {len(SEEDS)} and --jobs at least 1")
    start = cpu_now()
    try:
        if args.corner:
            inp = sim.from_corner("select", args.corner, args.run, cells=osc_noise.CELLS)
        else:
            inp = sim.from_signoff("select")
        # ngspice runs in the seeds' folders, so it is pointed at the run folder's start-up file
        if "SPICE_USERINIT_DIR" not in os.environ:
            if not (inp.run_dir / ".spiceinit").is_file():
                subprocess.run(["bash", str(ROOT / "benches" / "spiceinit.sh"), str(inp.run_dir)], check=True)
            os.environ["SPICE_USERINIT_DIR"] = str(inp.run_dir)
        figures, _ = run(inp, SEEDS[:args.seeds], args.jobs)
    except (SelectError, search.SearchError, osc_noise.NoiseError, sim.SimError, measure.MeasureError,
            ValueError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"select: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_now() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["check_error_pct"] > 100 * AGREEMENT:
        print(f"select: the model misses a check run by {figures['check_error_pct']:.1f}%, more than "
              f"{100 * AGREEMENT:.0f}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
