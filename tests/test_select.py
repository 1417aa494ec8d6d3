import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "select"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import osc_noise  # noqa: E402
import select_masks as bench  # noqa: E402
from model import search  # noqa: E402

DESIGN_LOG = CASES / "select_tt.log"


def estimate(units, rest=2e-12, extra=()):
    """An estimate's sources as osc_noise gives them, in dBc/Hz, with unit k's power units[k]."""
    sources = {f"pair {unit}": 10 * np.log10(value) for unit, value in units.items()}
    sources["coil"] = 10 * np.log10(rest)
    sources.update(extra)
    total = sum(10 ** (value / 10) for value in sources.values())
    return {"sources": sources, "pn_dbc": 10 * np.log10(total)}


def basis_units(mask, values):
    return {unit: values[unit] for unit in range(16) if (mask >> unit) & 1}


def known_model(exponent=1.5, seed=6, spread=0.0):
    rng = np.random.default_rng(seed)
    quiet = 4e-13 * rng.lognormal(0.0, spread, 16) if spread else np.full(16, 4e-13)
    return search.ArrayModel(rng.normal(2e-4, 4e-6, 16), rng.normal(7e-4, 1e-5, 16), quiet, exponent, 6e-12)


def basis_runs(model):
    runs = []
    for mask in bench.BASIS:
        powers = model.unit_powers([mask])[0]
        runs.append((mask, estimate({unit: powers[unit] for unit in range(16) if powers[unit] > 0}, model.rest)))
    return runs


# ---- UNIT POWERS FROM THE RUNS ----

def test_unit_without_contribution_fails():
    units = basis_units(0x03FF, np.full(16, 1e-12))
    del units[7]
    with pytest.raises(bench.SelectError, match="unit 7"):
        bench.unit_powers(estimate(units), 0x03FF)


def test_disabled_unit_named_as_pair_fails():
    units = basis_units(0x03FF, np.full(16, 1e-12))
    units[12] = 1e-12
    with pytest.raises(bench.SelectError, match="disabled unit 12"):
        bench.unit_powers(estimate(units), 0x03FF)


def test_garbled_contribution_fails():
    result = estimate(basis_units(0x03FF, np.full(16, 1e-12)))
    result["sources"]["pair 3"] = float("nan")
    with pytest.raises(bench.SelectError):
        bench.unit_powers(result, 0x03FF)
    result["sources"]["pair 3"] = "-120.x"
    with pytest.raises(ValueError):
        bench.unit_powers(result, 0x03FF)


def test_sources_that_miss_the_total_fail():
    result = estimate(basis_units(0x03FF, np.full(16, 1e-12)))
    result["pn_dbc"] += 3.0
    with pytest.raises(bench.SelectError, match="add up"):
        bench.rest_power(result)


def test_basis_masks_cover_every_unit_with_k_sel_each():
    assert all(search.bits_mask(search.mask_bits(mask)) == mask and bin(mask).count("1") == search.K_SEL
               for mask in bench.BASIS)
    assert bench.BASIS[0] | bench.BASIS[1] == 0xFFFF


def test_no_bench_or_model_file_hides_a_standard_module():
    names = {path.stem for folder in ("benches", "model", "fw") for path in (ROOT / folder).glob("*.py")}
    assert not names & set(sys.stdlib_module_names), sorted(names & set(sys.stdlib_module_names))


def device_law(threshold, mobility, smooth, instants=16):
    """Current and gm of devices on two opposite tank nets at 1 mA/V2 above a 0.45 V threshold; below it
    the current stops, or turns exponential when smooth."""
    phase = 2 * np.pi * np.arange(instants) / instants
    side = np.arange(threshold.size) % 2
    gate = 0.6 + 0.55 * np.where(side == 0, np.sin(phase)[:, None], -np.sin(phase)[:, None])
    if not smooth:
        drive = np.maximum(gate - 0.45 - threshold, 0.0)
        return mobility * 1e-3 * drive ** 2, mobility * 2e-3 * drive, side
    x = (gate - 0.45 - threshold) / 0.08
    soft = np.logaddexp(0.0, x)
    return mobility * 1e-3 * (0.08 * soft) ** 2, mobility * 2e-3 * 0.08 * soft / (1 + np.exp(-x)), side


def fitted_offsets(smooth):
    rng = np.random.default_rng(1)
    threshold = rng.normal(0.0, 5e-3, 32)
    mobility = rng.normal(1.0, 0.01, 32)
    for side_sign in (1, -1):
        ids, gm, side = device_law(side_sign * threshold, mobility, smooth)
        fitted_mobility, fitted_threshold, residual = bench.fit_devices(ids, gm, side)
        assert np.all(residual < 0.01)
        for s in (0, 1):
            on = side == s
            assert np.ptp(fitted_mobility[on] / mobility[on]) < 0.004
            offset = fitted_threshold[on] - side_sign * threshold[on]
            yield threshold[on], offset - np.median(offset)


def test_fit_recovers_threshold_and_mobility_with_their_signs():
    # the fit is linear, so a device 10 mV off the mean comes out about 3% short
    for threshold, error in fitted_offsets(smooth=True):
        assert np.all(np.abs(error) < 0.05 * np.abs(threshold) + 0.1e-3)


@pytest.mark.xfail(reason="listed miss: the fit is linear in the shift, so a hard square law leaves up to 0.5 mV "
                          "of a 13.6 mV shift", strict=False)
def test_fit_of_a_hard_square_law_within_a_third_of_a_millivolt():
    for _, error in fitted_offsets(smooth=False):
        assert np.ptp(error) < 0.3e-3


def test_fit_of_a_garbled_or_short_table_fails():
    ids, gm, side = device_law(np.zeros(4), np.ones(4), smooth=True)
    ids[3, 2] = np.nan
    with pytest.raises(bench.SelectError, match="not a number"):
        bench.fit_devices(ids, gm, side)
    with pytest.raises(bench.SelectError, match="three or more"):
        bench.fit_devices(ids[:2], gm[:2], side)


def test_unit_lines_of_known_devices():
    ids = np.full((4, 4), 2e-4)
    gm = np.full((4, 4), 1e-3)
    gds = np.full((4, 4), 5e-4)
    mobility = np.array([1.0, 1.0, 1.1, 1.0])
    threshold = np.array([0.0, 0.01, 0.0, -0.01])
    strength, slope = bench.unit_lines([0, 0, 3, 3], [0, 1, 0, 1], mobility, threshold, ids, gm, gds)
    # a higher threshold carries less, a higher mobility more
    assert strength[0] == pytest.approx(2e-4 + (2e-4 - 1e-5))
    assert strength[3] == pytest.approx(1.1 * 2e-4 + (2e-4 + 1e-5))
    assert slope[0] == pytest.approx(2 * 1.5e-3) and slope[3] == pytest.approx(2.1 * 1.5e-3)
    assert strength[1] == slope[1] == 0.0


def test_parse_operating_points():
    names = ["@n.xvco.x3.nsg13_lv_nmos", "@n.xvco.x41.nsg13_lv_nmos"]
    lines = []
    for k, name in enumerate(names):
        lines += [f"{name}[delvto] = {1e-3 * (k + 1):.4e}", f"{name}[factuo] = 1.0{k}", f"{name}[l] = 1.3e-07"]
    for m in range(2):
        for k, name in enumerate(names):
            lines += [f"{name}[ids] = -{1e-4 * (m + k + 1):.4e}", f"{name}[gm] = 1e-3", f"{name}[gds] = 2e-4"]
    text = "Note: Starting dynamic gmin stepping\n" + "\n".join(lines) + "\n"
    points = bench.parse_operating_points(text, names, 2)
    assert points["ids"] == pytest.approx(np.array([[1e-4, 2e-4], [2e-4, 3e-4]]))
    assert points["delvto"] == pytest.approx([1e-3, 2e-3]) and points["factuo"] == pytest.approx([1.0, 1.01])
    with pytest.raises(bench.SelectError, match="in order"):
        bench.parse_operating_points(text.replace(lines[-1], ""), names, 2)
    with pytest.raises(bench.SelectError, match="in order"):
        bench.parse_operating_points(text, names[::-1], 2)


def small_core(tmp_path, swapped=(), missing=None):
    """A netlist with the four cells, whose core holds 16 switched pairs; some have drain and source swapped."""
    ports = " ".join(f"m{k}" for k in range(16))
    lines = [".subckt bias vdd vss ib_vco ib_cml", "r1 ib_vco vss 1k", ".ends",
             ".subckt coil vdd vss tank_p tank_n ct", "l1 tank_p ct 1n", "l2 ct tank_n 1n", ".ends",
             ".subckt div2_cml vdd vss tank_p tank_n ib ip in qp qn", "c1 ip vss 1f", ".ends",
             f".subckt vco_core vdd vss tank_p tank_n ct vtune b0 b1 b2 b3 {ports} vco_en ib_vco"]
    for k in range(16):
        lines += [f"xs{k}p tank_p m{k} dp{k} vss sg13_lv_nmos w=7.2u l=0.13u",
                  f"xs{k}n tank_n m{k} dn{k} vss sg13_lv_nmos w=7.2u l=0.13u"]
        if k != missing:
            lines.append(f"xc{k}p vss tank_n dp{k} vss sg13_lv_nmos w=5.4u l=0.13u" if k in swapped
                         else f"xc{k}p dp{k} tank_n vss vss sg13_lv_nmos w=5.4u l=0.13u")
        lines.append(f"xc{k}n dn{k} tank_p vss vss sg13_lv_nmos w=5.4u l=0.13u")
    lines += ["xtail ct ib_vco vdd vdd sg13_lv_pmos w=900u l=0.3u", ".ends"]
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text("\n".join(lines) + "\n")
    header.write_text(".temp 27\n")
    return header, netlist


def test_core_devices_take_both_orders_of_drain_and_source(tmp_path):
    header, netlist = small_core(tmp_path, swapped={3, 9})
    devices = bench.core_devices(osc_noise.build_bench(header, netlist, 1.2, 6, 0.6, 0xFFFF))
    assert len(devices) == 32
    assert devices[6] == (3, "tank_n", "xvco.xc3p") and devices[7] == (3, "tank_p", "xvco.xc3n")


def test_core_without_a_device_fails(tmp_path):
    header, netlist = small_core(tmp_path, missing=5)
    with pytest.raises(bench.SelectError, match="31 cross-coupled"):
        bench.core_devices(osc_noise.build_bench(header, netlist, 1.2, 6, 0.6, 0xFFFF))


def write_raw(path, t, vectors):
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(vectors) + 1}",
            f"No. Points: {t.size}", "Variables:", "\t0\ttime\ttime"]
    head += [f"\t{k + 1}\t{name}\tvoltage" for k, name in enumerate(vectors)]
    body = np.column_stack([t] + list(vectors.values())).astype(np.float64)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode("latin-1") + body.tobytes())


def test_cycle_instants_start_at_the_rising_crossing(tmp_path):
    t = np.linspace(0, 1e-9, 4001)
    swing = 0.5 * np.sin(2 * np.pi * 6.4e9 * t)
    write_raw(tmp_path / "main.raw", t, {"v(tank_p)": 0.6 + swing, "v(tank_n)": 0.6 - swing})
    held_p, held_n = bench.cycle_instants(tmp_path / "main.raw", 16)
    assert held_p[0] == pytest.approx(0.6, abs=2e-3) and held_p[4] == pytest.approx(1.1, abs=2e-3)
    assert held_n[4] == pytest.approx(0.1, abs=2e-3) and held_p[12] == pytest.approx(0.1, abs=2e-3)
    write_raw(tmp_path / "short.raw", t[:400], {"v(tank_p)": 0.6 + swing[:400], "v(tank_n)": 0.6 - swing[:400]})
    with pytest.raises(bench.SelectError, match="no whole cycle"):
        bench.cycle_instants(tmp_path / "short.raw")


# ---- MODEL OF A MASK ----

@pytest.mark.parametrize("exponent", [1.5, -1.5])
def test_model_from_basis_runs_recovers_a_known_array(exponent):
    truth = known_model(exponent)
    model, fitted = bench.build_model(basis_runs(truth), truth.strength, truth.slope)
    assert fitted["exponent"] == pytest.approx(exponent)
    assert model.quiet == pytest.approx(truth.quiet) and model.rest == pytest.approx(truth.rest)
    masks = search.all_masks()[::97]
    assert model.powers(masks) == pytest.approx(truth.powers(masks), rel=1e-9)
    assert sorted(fitted["carried"]) == [0, 1, 2, 3]
    for measured, predicted in fitted["carried"].values():
        assert measured == pytest.approx(predicted, abs=1e-9) and abs(predicted) > 1e-4


@pytest.mark.xfail(reason="listed miss: with each unit's own noise spread wider than its current's, the exponent "
                          "fit gives 1.19 for 1.5", strict=False)
def test_exponent_of_units_with_their_own_spread():
    # each unit's own noise spreads by 5% here, against about 3% from the spread of its current
    truth = known_model(1.5, spread=0.05)
    _, fitted = bench.build_model(basis_runs(truth), truth.strength, truth.slope)
    assert fitted["exponent"] == pytest.approx(1.5, abs=0.1)


def test_model_that_misses_a_unit_fails():
    truth = known_model()
    with pytest.raises(bench.SelectError, match="no basis mask"):
        bench.build_model(basis_runs(truth)[:1], truth.strength, truth.slope)


def test_additive_gain_of_known_units():
    values = np.ones(16)
    values[10:] = 2.0
    runs = [(mask, estimate(basis_units(mask, values), 1e-30)) for mask in bench.BASIS]
    # best ten hold no large unit; a random ten hold 10 * 6 / 16 of them
    assert bench.additive_gain(runs) == pytest.approx(10 * np.log10((10 + 10 * 6 / 16) / 10), abs=1e-6)


def test_random_masks_are_fixed_distinct_and_leave_out_the_excluded():
    first = bench.random_masks(3, {0x03FF})
    assert first == bench.random_masks(3, {0x03FF}) and first != bench.random_masks(4, {0x03FF})
    assert len(set(first)) == 2 and all(bin(mask).count("1") == search.K_SEL for mask in first)
    assert first[0] not in bench.random_masks(3, {first[0]})


def test_measured_reader_spreads_by_the_repeatability():
    model = known_model()
    read = bench.measured_reader(model, 5)
    values = np.array([read(0x03FF) for _ in range(4000)])
    assert values.mean() == pytest.approx(search.db(model.power(0x03FF)), abs=0.01)
    assert values.std() == pytest.approx(bench.REPEATABILITY_DB, rel=0.05)
    again = bench.measured_reader(model, 5)
    assert again(0x03FF) == values[0]


def test_difference_in_both_orders():
    assert bench.difference_pct(1.2, 1.0) == pytest.approx(20.0)
    assert bench.difference_pct(1.0, 2.0) == pytest.approx(50.0)
    assert bench.difference_pct(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(bench.SelectError):
        bench.difference_pct(0.0, 1.0)


# ---- BAND ----

def test_band_margin_on_either_side_of_the_target():
    found = {4: 6.5176e9, 6: 6.4094e9, 7: 6.3552e9, 8: 6.3107e9}
    assert bench.band_margin(6, found) == pytest.approx(27.1e6 - 9.4e6)
    assert bench.band_margin(7, found, 6.37e9) == pytest.approx(22.25e6 - 14.8e6)
    with pytest.raises(bench.SelectError):
        bench.band_margin(6, {6: 6.4094e9})


# ---- FIGURES ----

def test_figures_take_medians_and_the_largest_difference():
    def seed(gain, model_gain, shortfall, difference, evaluations, stored):
        return {"gain_db": gain, "model_gain_db": model_gain, "shortfall_db": shortfall, "difference_pct": difference,
                "evaluations": evaluations, "reads": evaluations + 14, "stored": stored}

    chosen = {1: seed(1.0, 0.1, 0.0, 3.0, 48, 0x03FF), 2: seed(2.0, 0.2, 0.1, 12.0, 40, 0x0FFC),
              3: seed(6.0, 0.3, 0.3, 5.0, 44, 0x03FF)}
    figures = bench.bench_figures(chosen, 0.05)
    assert figures == {"gain_db": 2.0, "resolution_db": 0.05, "model_gain_db": 0.2, "evaluations": 48,
                       "reads": 62, "shortfall_db": 0.1, "check_error_pct": 12.0, "stored_chosen": 1, "seeds": 3}
    reordered = {3: chosen[2], 2: chosen[1], 1: chosen[3]}
    assert bench.bench_figures(reordered, 0.05)["check_error_pct"] == 12.0
    with pytest.raises(bench.SelectError):
        bench.bench_figures({}, 0.05)
    with pytest.raises(bench.SelectError):
        bench.bench_figures(chosen, float("nan"))


# ---- STORED WORDS IN THE LOG ----

def word_lines(seed, chosen, stored, source):
    return (f"# chosen seed {seed}: mask 0x{chosen:04X}, icp 1, word 0x{search.encode(chosen, 1):08X}\n"
            f"# stored seed {seed}: mask 0x{stored:04X}, icp 1, word 0x{search.encode(stored, 1):08X} ({source})\n")


def small_log():
    return "# seed 1: chosen mask over the random ones\n" + word_lines(1, 0x7747, 0x03FF, "default") \
        + word_lines(2, 0x0FFC, 0x0FFC, "chosen") + "gain_db = 0.01\n"


def test_design_log_words_decode():
    words = bench.stored_words(DESIGN_LOG.read_text())
    assert sorted(words) == list(range(1, 11))
    for seed, entry in words.items():
        for mask, icp, word in entry.values():
            assert search.encode(mask, icp) == word and bin(mask).count("1") == search.K_SEL
        assert entry["stored"][0] in (entry["chosen"][0], search.DEFAULT_MASK)


def test_stored_words_of_a_known_log():
    words = bench.stored_words(small_log())
    assert words[1] == {"chosen": (0x7747, 1, search.encode(0x7747, 1)), "stored": (0x03FF, 1, search.encode(0x03FF, 1))}
    assert words[2]["chosen"] == words[2]["stored"] == (0x0FFC, 1, search.encode(0x0FFC, 1))


@pytest.mark.parametrize("old, new", [
    ("word 0x", "word 0y"),
    (" (default)", ""),
    ("# chosen seed 2: mask 0x0FFC", "# chosen seed 2: mask 0x0FFC0"),
    ("icp 1, word 0x130103FF (default)", "icp 1, word 0x130103FF (chosen)"),
])
def test_garbled_word_line_fails(old, new):
    text = small_log()
    assert old in text
    with pytest.raises(bench.SelectError):
        bench.stored_words(text.replace(old, new, 1))


def test_missing_lines_fail():
    text = small_log()
    with pytest.raises(bench.SelectError, match="no chosen or stored"):
        bench.stored_words("gain_db = 0.01\n")
    with pytest.raises(bench.SelectError, match="lacks"):
        bench.stored_words("\n".join(line for line in text.splitlines() if not line.startswith("# stored seed 2")))
    with pytest.raises(bench.SelectError, match="two chosen"):
        bench.stored_words(text + word_lines(1, 0x7747, 0x03FF, "default").splitlines()[0] + "\n")


def test_word_that_does_not_hold_its_mask_fails():
    text = small_log()
    with pytest.raises(bench.SelectError, match="does not hold"):
        bench.stored_words(text.replace("mask 0x7747", "mask 0x774E"))
    word = f"{search.encode(0x7747, 1):08X}"
    with pytest.raises(search.SearchError):
        bench.stored_words(text.replace(word, f"{int(word, 16) ^ 1 << 24:08X}"))


# ---- ASSUMED TRAP-COUNT SPREAD ----

def offset_block(instant, flicker, whole):
    return (f"@@ dm_offset {instant}\nfrequency = 1.0e+06\n"
            f"onoise_n.xvco.x304.nsg13_lv_nmos = {whole:.6e}\n"
            f"onoise_n.xvco.x304.nsg13_lv_nmos_flicker = 0.0\n"
            f"onoise_n.xvco.x304.nsg13_lv_nmos_flicker = {flicker:.6e}\n"
            f"onoise_n.xvco.x304.nsg13_lv_nmos_idid = {whole:.6e}\n"
            f"onoise_r.xcoil.rp = {whole:.6e}\n"
            f"onoise_spectrum = {2 * whole:.6e}\n")


def test_flicker_split_sums_powers_of_pair_devices():
    text = offset_block(0, 3e-9, 5e-9) + offset_block(1, 4e-9, 5e-9)
    pairs = bench.flicker_split(text, {"xvco.x304": "pair 4", "xcoil.rp": "coil"}, instants=2)
    assert list(pairs) == ["pair 4"]
    flicker, whole = pairs["pair 4"]["xvco.x304"]
    assert flicker == pytest.approx(25e-18) and whole == pytest.approx(50e-18)


def test_flicker_split_of_a_short_log_fails():
    with pytest.raises(bench.SelectError, match="offset blocks"):
        bench.flicker_split(offset_block(0, 3e-9, 5e-9), {"xvco.x304": "pair 4"}, instants=2)


def test_gate_areas(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt vco_core tank_p tank_n vss\n"
                       "X304 d tank_n vss vss sg13_lv_nmos l=0.13u w=5.4u ng=2\n"
                       "X12 a b vss vss sg13_lv_nmos w=0.6u\n"
                       "C1 d vss 1f\n.ends\n")
    with pytest.raises(bench.SelectError, match="no w or l"):
        bench.gate_areas(netlist)
    netlist.write_text(netlist.read_text().replace("w=0.6u", "l=0.13u w=0.6u"))
    assert bench.gate_areas(netlist) == {"xvco.x304": pytest.approx(702000), "xvco.x12": pytest.approx(78000)}


def test_trap_factors_keep_the_thermal_part_and_scale_the_flicker():
    def result(mask):
        sources = {f"pair {unit}": 10 * np.log10(2e-12) for unit in range(16) if (mask >> unit) & 1}
        parts = {name: {"white": 10 * np.log10(1e-12), "baseband": 10 * np.log10(1e-12)} for name in sources}
        return {"sources": sources, "parts": parts}

    runs = [(mask, result(mask)) for mask in bench.BASIS]
    splits = [{f"pair {unit}": {f"xvco.d{unit}": (1.0, 2.0)} for unit in range(16) if (mask >> unit) & 1}
              for mask in bench.BASIS]
    # a mean of 1e6 traps gives a factor within 1% of one; a mean of 1 spreads widely
    factors = bench.trap_factors(runs, splits, {f"xvco.d{unit}": 9e10 for unit in range(16)}, np.random.default_rng(0))
    assert np.allclose(factors, 1.0, rtol=0.01)
    factors = bench.trap_factors(runs, splits, {f"xvco.d{unit}": 9e4 for unit in range(16)}, np.random.default_rng(0))
    counts = np.random.default_rng(0).poisson(1.0, 16)
    assert np.allclose(factors, 1 + 0.25 * (counts - 1))
    with pytest.raises(bench.SelectError, match="no gate area"):
        bench.trap_factors(runs, splits, {}, np.random.default_rng(0))
