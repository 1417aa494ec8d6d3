import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import osc_noise  # noqa: E402
from osc_noise import NoiseError  # noqa: E402

F0 = 6.4e9
T0 = 1 / F0


def kicked_sine(kicks, steps, t_end, drift=0.0, points=200):
    """Sine whose phase steps by steps[k] at kicks[k], over a 2 ps ramp, with an optional slow drift."""
    t = np.arange(0, t_end, T0 / points)
    phase = 2 * math.pi * F0 * t + drift * (t / t_end) ** 2
    for t_kick, step in zip(kicks, steps):
        phase += step * np.clip((t - t_kick) / 2e-12 + 0.5, 0, 1)
    return t, 0.5 * np.sin(phase)


# PHASE STEPS

def test_phase_steps_of_both_signs_are_recovered():
    kicks = (8 + 3.618 * np.arange(12) + 0.1) * T0
    steps = np.array([3e-3, -6e-3, 1e-3, -2e-3, 5e-3, -4e-3, 2e-3, -8e-3, 4e-3, -1e-3, 6e-3, -3e-3])
    t, v = kicked_sine(kicks, steps, kicks[-1] + 6 * T0)
    found, theta, period, residual = osc_noise.phase_steps(t, v, kicks, T0)
    assert found == pytest.approx(steps, abs=2e-5)
    assert period == pytest.approx(T0, rel=1e-6)
    assert residual < 1e-15


def test_kick_phase_is_measured_from_the_rising_crossing():
    kicks = np.array([10.25, 14.75]) * T0
    t, v = kicked_sine(kicks, [1e-3, -1e-3], 20 * T0)
    _, theta, _, _ = osc_noise.phase_steps(t, v, kicks, T0)
    assert theta == pytest.approx([math.pi / 2, 3 * math.pi / 2], abs=2e-3)


def test_slow_drift_does_not_leak_into_the_steps():
    kicks = (8 + 3.618 * np.arange(10) + 0.3) * T0
    steps = np.tile([2e-3, -4e-3], 5)
    t, v = kicked_sine(kicks, steps, kicks[-1] + 6 * T0, drift=0.5)
    found, _, _, _ = osc_noise.phase_steps(t, v, kicks, T0)
    assert found == pytest.approx(steps, abs=1e-4)


def test_settling_frequency_under_the_kicks_does_not_bias_the_sensitivity(monkeypatch):
    # frequency settling as exp(-t/40 T0), 0.2 rad of phase in all, like the wells after start-up
    kicks = (24 + 4.618 * np.arange(24)) * T0
    charges = np.where(np.arange(24) % 2 == 0, 2e-15, -4e-15)
    theta = np.mod(2 * math.pi * F0 * kicks, 2 * math.pi)
    steps = charges * np.cos(theta - 0.3) / 2.5e-13
    t = np.arange(0, kicks[-1] + 8 * T0, T0 / 200)
    phase = 2 * math.pi * F0 * t + 0.2 * (1 - np.exp(-t / (40 * T0)))
    for t_kick, step in zip(kicks, steps):
        phase += step * np.clip((t - t_kick) / 2e-12 + 0.5, 0, 1)
    wave = 0.5 * np.sin(phase)
    found, found_theta, _, _ = osc_noise.phase_steps(t, wave, kicks, T0)
    assert found == pytest.approx(steps, abs=3e-4)
    fit, _ = osc_noise.isf_fit(found_theta, charges, found, 5)
    assert abs(osc_noise.isf_figures(fit)["gamma_dc"]) < 0.01
    monkeypatch.setattr(osc_noise, "DRIFT_ORDER", 2)
    quadratic, _, _, _ = osc_noise.phase_steps(t, wave, kicks, T0)
    assert np.max(np.abs(quadratic - steps)) > 1e-3


def test_flat_waveform_fails():
    t = np.arange(0, 40 * T0, T0 / 100)
    with pytest.raises(NoiseError):
        osc_noise.phase_steps(t, np.full(t.size, 0.3), [20 * T0], T0)


def test_kick_without_settled_cycles_after_it_fails():
    kicks = np.array([10.2, 11.0]) * T0
    t, v = kicked_sine(kicks, [1e-3, 1e-3], 20 * T0)
    with pytest.raises(NoiseError):
        osc_noise.phase_steps(t, v, kicks, T0)


# SENSITIVITY FIT

def test_isf_fit_of_an_lc_tank_gives_its_figures():
    qmax = 3e-13
    theta = np.mod(np.arange(24) * 2 * math.pi * 0.618, 2 * math.pi)
    charges = np.where(np.arange(24) % 2 == 0, 2e-15, -4e-15)
    steps = 1e-4 + charges * np.cos(theta) / qmax
    fit, offset = osc_noise.isf_fit(theta, charges, steps, 5)
    figures = osc_noise.isf_figures(fit)
    assert offset == pytest.approx(1e-4, rel=1e-6)
    assert figures["qmax_c"] == pytest.approx(qmax, rel=1e-6)
    assert figures["gamma_rms"] == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert figures["gamma_dc"] == pytest.approx(0, abs=1e-9)


def test_linearity_compares_the_two_kick_sizes_in_both_orders():
    theta = np.mod(np.arange(24) * 2 * math.pi * 0.618, 2 * math.pi)
    charges = np.where(np.arange(24) % 2 == 0, 2e-15, -4e-15)
    shape = np.cos(theta) / 3e-13
    fit = osc_noise.fourier_fit(theta, shape, 3)
    stronger = np.where(np.abs(charges) > 3e-15, 1.2 * shape, shape)
    assert osc_noise.isf_linearity(theta, charges, stronger, fit) == pytest.approx(0.2, rel=1e-6)
    weaker = np.where(np.abs(charges) > 3e-15, shape, 1.2 * shape)
    assert osc_noise.isf_linearity(theta, charges, weaker, fit) == pytest.approx(1 / 1.2 - 1, rel=1e-6)
    with pytest.raises(NoiseError):
        osc_noise.isf_linearity(theta, np.full(24, 2e-15), shape, fit)


def test_isf_fit_with_one_sign_fails():
    theta = np.linspace(0, 6, 20)
    with pytest.raises(NoiseError):
        osc_noise.isf_fit(theta, np.full(20, 1e-15), np.zeros(20), 3)


# COMBINATION

def leeson(resistance, capacitance, amplitude, offset, temp=300.15):
    # tank whose restoring element is noiseless: L = kT / (R C^2 V0^2 (2 pi df)^2),
    # Leeson's form with F = 1 and Hajimiri and Lee's Gamma_rms^2 = 1/2, q_max = C V0
    return osc_noise.BOLTZMANN * temp / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2)


def test_white_noise_of_an_lc_tank_matches_the_closed_form():
    resistance, capacitance, amplitude = 500.0, 1e-12, 0.6
    theta = 2 * math.pi * np.arange(16) / 16
    sensitivity = np.cos(theta) / (capacitance * amplitude)
    density = np.full(16, 4 * osc_noise.BOLTZMANN * 300.15 / resistance)
    zeros = np.zeros(16)
    parts = osc_noise.phase_noise_parts(sensitivity, density, density, zeros, 0.0, zeros, 1e6)
    assert parts["white"] == pytest.approx(leeson(resistance, capacitance, amplitude, 1e6), rel=1e-9)
    assert parts["baseband"] == 0 and parts["common"] == 0 and parts["varactor"] == 0


def test_noise_on_half_the_cycle_gives_half_the_white_part():
    theta = 2 * math.pi * np.arange(16) / 16
    sensitivity = np.cos(theta) * 1e12
    full = np.full(16, 1e-22)
    half = np.where(np.cos(theta) > 0, 2e-22, 0.0)
    zeros = np.zeros(16)
    whole = osc_noise.phase_noise_parts(sensitivity, full, full, zeros, 0, zeros, 1e6)["white"]
    gated = osc_noise.phase_noise_parts(sensitivity, half, half, zeros, 0, zeros, 1e6)["white"]
    assert gated == pytest.approx(whole, rel=1e-9)
    quarter = np.where(np.cos(theta) > 0, 1e-22, 0.0)
    assert osc_noise.phase_noise_parts(sensitivity, quarter, quarter, zeros, 0, zeros, 1e6)["white"] \
        == pytest.approx(whole / 2, rel=1e-9)


def test_baseband_noise_goes_up_with_the_mean_sensitivity():
    sensitivity = np.full(16, 2e11)
    carrier = np.full(16, 1e-22)
    offset = np.full(16, 5e-22)
    zeros = np.zeros(16)
    parts = osc_noise.phase_noise_parts(sensitivity, carrier, offset, zeros, 0, zeros, 1e6)
    omega = 2 * math.pi * 1e6
    assert parts["baseband"] == pytest.approx(2e11 ** 2 * 4e-22 / (2 * omega ** 2), rel=1e-9)
    flipped = osc_noise.phase_noise_parts(np.where(np.arange(16) < 8, 2e11, -2e11), carrier, offset,
                                          zeros, 0, zeros, 1e6)
    assert flipped["baseband"] == pytest.approx(0, abs=1e-30)


def test_frequency_paths_follow_the_fm_formula():
    zeros = np.zeros(16)
    current = np.full(16, 1e-20)
    deviation = np.full(16, 1e6)
    parts = osc_noise.phase_noise_parts(zeros, zeros, zeros, current, 2 * math.pi * 1e8, deviation, 1e6)
    # L = S_omega / (2 omega_m^2)
    assert parts["common"] == pytest.approx((2 * math.pi * 1e8) ** 2 * 1e-20 / (2 * (2 * math.pi * 1e6) ** 2))
    assert parts["varactor"] == pytest.approx(1e6 / (2 * (2 * math.pi * 1e6) ** 2))


def test_negative_or_short_density_fails():
    zeros = np.zeros(16)
    with pytest.raises(NoiseError):
        osc_noise.phase_noise_parts(zeros, np.full(16, -1e-22), zeros, zeros, 0, zeros, 1e6)
    with pytest.raises(NoiseError):
        osc_noise.phase_noise_parts(zeros, np.zeros(15), zeros, zeros, 0, zeros, 1e6)


# NETLIST AND DEVICE GROUPS

def small_bench(mask=0b01):
    return osc_noise.build_bench(CASES / "osc_noise_header.spice", CASES / "osc_noise_cells.sp", 1.2, 3, 0.6, mask)


def test_device_groups_follow_connectivity():
    bench = small_bench()
    groups = osc_noise.device_groups(bench.leaves, "xvco", bench.core_ports, bench.mask,
                                     bench.driven | {"tank_p", "tank_n", "ct"})
    assert groups["xvco.xpair0.xmp"] == "pair 0"
    assert groups["xvco.xpair1.xmp"] == "disabled pairs"
    assert groups["xvco.xmfp"] == "fixed cross pair"
    assert groups["xvco.xmfen"] == "fixed cross pair"
    assert groups["xvco.xvp.xrg"] == "varactor and bias"
    assert groups["xvco.xrbias"] == "varactor and bias"
    assert groups["xvco.xmb0"] == "bank switches"
    assert groups["xvco.xmtail"] == "tail and enable"
    assert groups["xcoil.rp"] == "coil"
    assert groups["xbias.xmo"] == "bias cell"


def test_mask_picks_which_pairs_are_listed():
    bench = small_bench(mask=0b10)
    groups = osc_noise.device_groups(bench.leaves, "xvco", bench.core_ports, bench.mask,
                                     bench.driven | {"tank_p", "tank_n", "ct"})
    assert groups["xvco.xpair0.xmn"] == "disabled pairs"
    assert groups["xvco.xpair1.xmn"] == "pair 1"


def test_gate_rail_joins_no_two_pairs():
    bench = osc_noise.build_bench(CASES / "osc_noise_header.spice", CASES / "osc_noise_rail_cells.sp", 1.2, 3, 0.6, 0b01)
    groups = osc_noise.device_groups(bench.leaves, "xvco", bench.core_ports, bench.mask,
                                     bench.driven | {"tank_p", "tank_n", "ct"})
    assert groups["xvco.xpair0.xmsp"] == "pair 0"
    assert groups["xvco.xpair0.xmgp"] == "pair 0"
    assert groups["xvco.xpair1.xmgp"] == "disabled pairs"
    assert groups["xvco.xpair1.xmp"] == "disabled pairs"
    assert groups["xvco.xmrl"] == "gate rail"
    assert groups["xvco.xrr"] == "gate rail"
    assert groups["xvco.xcr"] == "gate rail"
    assert groups["xvco.xmtail"] == "tail and enable"


def flat_bench(mask=0b011, text=None, tmp_path=None):
    netlist = CASES / "osc_noise_flat.sp"
    if text is not None:
        netlist = tmp_path / "flat.sp"
        netlist.write_text(text)
    bench = osc_noise.build_bench(CASES / "osc_noise_header.spice", netlist, 1.2, 0, 0.6, mask)
    groups = osc_noise.device_groups(bench.leaves, "xvco", bench.core_ports, bench.mask,
                                     bench.driven | {"tank_p", "tank_n", "ct"})
    return bench, groups


def test_flat_netlist_names_each_enabled_pair_by_its_mask_bit():
    bench, groups = flat_bench()
    assert {path for path, group in groups.items() if group == "pair 0"} >= \
        {f"xvco.x{n}" for n in (4, 11, 7, 8, 20, 21, 22, 23)}
    assert {path for path, group in groups.items() if group == "pair 1"} >= \
        {f"xvco.x{n}" for n in (5, 12, 9, 10, 24, 25, 26, 27)}
    assert {groups[f"xvco.x{n}"] for n in (6, 13, 14, 15)} == {"disabled pairs"}
    assert groups["xvco.x31"] == groups["xvco.x38"] == groups["xvco.x30"] == "varactor and bias"
    assert groups["xvco.x42"] == groups["xvco.x45"] == groups["xvco.x40"] == "bank switches"
    assert groups["xvco.x50"] == groups["xvco.x54"] == groups["xvco.x57"] == "tail and enable"
    assert "fixed cross pair" not in groups.values()


def test_flat_netlist_follows_the_mask():
    _, groups = flat_bench(mask=0b110)
    assert {groups[f"xvco.x{n}"] for n in (4, 11, 7, 8, 20, 21, 22, 23)} == {"disabled pairs"}
    assert {groups[f"xvco.x{n}"] for n in (6, 13, 14, 15)} == {"pair 2"}
    assert groups["xvco.x9"] == "pair 1"


def test_a_device_no_pin_reaches_is_core_other_and_listed():
    bench, groups = flat_bench()
    assert groups["xvco.x60"] == osc_noise.CORE_OTHER
    # plain extracted capacitors make no noise, so only the device is listed
    assert groups["xvco.c2"] == osc_noise.CORE_OTHER
    assert osc_noise.ungrouped(bench.leaves, groups) == ["xvco.x60"]


def test_pairs_joined_by_a_device_are_not_split_silently(tmp_path):
    text = (CASES / "osc_noise_flat.sp").read_text().replace(
        "X60 vdd vdd vss vss", "X61 xpair0_dp xpair1_dp vss rppd l=2u w=0.5u\nX60 vdd vdd vss vss")
    bench, groups = flat_bench(text=text, tmp_path=tmp_path)
    listed = osc_noise.ungrouped(bench.leaves, groups)
    assert {"xvco.x4", "xvco.x61", "xvco.x27", "xvco.x60"} <= set(listed)
    assert "pair 0" not in groups.values() and "pair 1" not in groups.values()


def test_schematic_core_gives_one_instance_to_each_enabled_pair(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in osc_noise.CELLS))
    mask = 0b1010_0101_1100_0011
    bench = osc_noise.build_bench(CASES / "osc_noise_header.spice", netlist, 1.2, 7, 0.6, mask)
    groups = osc_noise.device_groups(bench.leaves, "xvco", bench.core_ports, bench.mask,
                                     bench.driven | {"tank_p", "tank_n", "ct"})
    instances = {}
    for path, group in groups.items():
        if group.startswith("pair ") or group == "disabled pairs":
            parts = path.split(".")
            assert len(parts) == 3, path
            instances.setdefault(group, set()).add(parts[1])
    enabled = [k for k in range(16) if (mask >> k) & 1]
    assert sorted(g for g in instances if g != "disabled pairs") == sorted(f"pair {k}" for k in enabled)
    assert all(len(instances[f"pair {k}"]) == 1 for k in enabled)
    assert len(instances["disabled pairs"]) == 16 - len(enabled)
    assert len(set.union(*instances.values())) == 16
    assert osc_noise.ungrouped(bench.leaves, groups) == []


def test_noise_vector_names_map_to_devices():
    groups = {"xvco.xpair0.xmp": "pair 0", "xvco.xpair0": "wrong", "xcoil.rp": "coil"}
    assert osc_noise._group_of_noise_name("n.xvco.xpair0.xmp.nsg13_lv_nmos", groups) == "pair 0"
    assert osc_noise._group_of_noise_name("r.xcoil.rp", groups) == "coil"
    assert osc_noise._group_of_noise_name("r.xcoil.rpx", groups) is None


def test_varactor_controls_and_their_groups():
    bench = small_bench()
    controls = osc_noise.varactor_controls(bench.leaves, "xvco", bench.driven | {"tank_p", "tank_n", "ct"})
    assert controls == ["xvco.xvp.gate", "xvco.xvn.gate"]
    assert osc_noise._control_groups(controls, bench.leaves) == [[0, 1]]


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(NoiseError):
        osc_noise.build_bench(CASES / "osc_noise_header.spice", tmp_path / "none.sp", 1.2, 3, 0.6, 1)
    cut = tmp_path / "cut.sp"
    cut.write_text((CASES / "osc_noise_cells.sp").read_text().replace(".ends vco_core", ""))
    with pytest.raises(NoiseError):
        osc_noise.build_bench(CASES / "osc_noise_header.spice", cut, 1.2, 3, 0.6, 1)
    with pytest.raises(NoiseError):
        small_bench(mask=0)


def test_spice_expressions_with_spaces_stay_one_token():
    subckts = osc_noise.parse_netlist(".subckt a p n\nxr p n 0 rppd w=1u l={(6k - 45)*2u}\n.ends a\n")
    nets, model = osc_noise.element_nets(subckts["a"].elements[0])
    assert nets == ["p", "n", "0"] and model == "rppd"


# NGSPICE OUTPUT

def test_noise_log_parts_are_summed_per_device():
    noise, biases = osc_noise.parse_noise_log((CASES / "osc_noise_log.txt").read_text(), 2)
    device = noise["dm_carrier"]["n.xvco.xpair0.xmp.nsg13_lv_nmos"]
    assert device == pytest.approx([3e-12 ** 2, 0.0])
    assert noise["dm_carrier"]["r.xcoil.rp"] == pytest.approx([4e-12 ** 2, 0.0])
    assert len(noise["dm_carrier"]) == 2
    assert biases[0] == pytest.approx([0.71])


def test_noise_log_whose_parts_miss_the_total_fails():
    text = (CASES / "osc_noise_log.txt").read_text().replace("onoise_spectrum = 5.0e-12", "onoise_spectrum = 9.0e-12")
    with pytest.raises(NoiseError):
        osc_noise.parse_noise_log(text, 2)
    with pytest.raises(NoiseError):
        osc_noise.parse_noise_log("@@ dm_carrier x\nonoise_spectrum = 1e-12\n", 2)


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "bad.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
                    + np.zeros(5).tobytes())
    with pytest.raises(NoiseError):
        osc_noise.read_raw(raw)
    with pytest.raises(NoiseError):
        osc_noise.read_raw(CASES / "osc_noise_log.txt")


# LC TANK IN NGSPICE

def test_kicked_lc_tank_in_ngspice_matches_the_closed_form(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    inductance, capacitance, resistance = 1e-9, 0.62e-12, 400.0
    period = 2 * math.pi * math.sqrt(inductance * capacitance)
    kicks = (40 + 4.618 * np.arange(24)) * period
    charges = np.where(np.arange(24) % 2 == 0, 2e-15, -4e-15)
    points = ["0 0"]
    for t_kick, charge in zip(kicks, charges):
        peak = 2 * charge / 2e-12
        points += [f"{t_kick - 1e-12:.6e} 0", f"{t_kick:.6e} {peak:.6e}", f"{t_kick + 1e-12:.6e} 0"]
    deck = [
        "* kicked lc tank",
        f"l1 tank 0 {inductance} ic=15m", f"c1 tank 0 {capacitance} ic=0", f"r1 tank 0 {resistance}",
        # noiseless limiting conductance, 1.5 times the loss at small swing
        f"bneg tank 0 i = {-1.5 / resistance * 0.4} * tanh(v(tank) / 0.4)",
        "ikick 0 tank pwl(" + " ".join(points) + ")",
        ".option method=trap",
        ".control",
        f"tran {period / 200:.4e} {kicks[-1] + 6 * period:.6e} 0 {period / 200:.4e} uic",
        "wrdata lc.txt v(tank)",
        ".endc", ".end"]
    (tmp_path / "lc.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "lc.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = np.loadtxt(tmp_path / "lc.txt")
    t, v = table[:, 0], table[:, 1]
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    amplitude = np.max(np.abs(v[(t > kicks[0] - 5 * period) & (t < kicks[0])]))

    steps, theta, _, _ = osc_noise.phase_steps(t, v, kicks, period)
    fit, _ = osc_noise.isf_fit(theta, charges, steps, 4)
    figures = osc_noise.isf_figures(fit)
    assert figures["qmax_c"] == pytest.approx(capacitance * amplitude, rel=0.03)
    assert figures["gamma_rms"] == pytest.approx(1 / math.sqrt(2), rel=0.02)

    instants = 2 * math.pi * np.arange(16) / 16
    density = np.full(16, 4 * osc_noise.BOLTZMANN * 300.15 / resistance)
    zeros = np.zeros(16)
    parts = osc_noise.phase_noise_parts(osc_noise.fourier_eval(fit, instants), density, density,
                                        zeros, 0, zeros, 1e6)
    assert parts["white"] == pytest.approx(leeson(resistance, capacitance, amplitude, 1e6), rel=0.05)


# ARRAY SHARE

def test_array_share_counts_the_enabled_pairs_only():
    powers = {"pair 0": 1.0, "pair 5": 1.0, "disabled pairs": 1.0, "coil": 2.0, "varactor and bias": 5.0}
    share, largest = osc_noise.array_share(powers)
    assert share == pytest.approx(20.0)
    assert largest == "varactor and bias"


def test_array_share_names_the_array_when_it_leads_in_either_order():
    first = {"pair 0": 3.0, "pair 3": 3.0, "coil": 5.0, "tail and enable": 1.0}
    second = dict(reversed(list(first.items())))
    for powers in (first, second):
        share, largest = osc_noise.array_share(powers)
        assert share == pytest.approx(50.0)
        assert largest == "selected pairs"
    share, largest = osc_noise.array_share({"pair 0": 3.0, "coil": 5.0})
    assert share == pytest.approx(37.5) and largest == "coil"


def test_array_share_without_pairs_is_zero_and_bad_powers_fail():
    assert osc_noise.array_share({"coil": 1.0, "disabled pairs": 1.0}) == (0.0, "coil")
    for powers in ({}, {"pair 0": 0.0}, {"pair 0": -1.0, "coil": 2.0}, {"pair 0": float("nan"), "coil": 1.0}):
        with pytest.raises(NoiseError):
            osc_noise.array_share(powers)


# FREQUENCY GAINS

MHZ = 2 * math.pi * 1e6


def static_case(k_groups, k_vtune, k_ct, moved, vtune_wells, ct_wells):
    """Shifts of the static runs for known gains in rad/s per volt and per ampere."""
    k_groups = np.asarray(k_groups)
    shifts = {f"g{g}": (float(k_groups @ row), np.asarray(row)) for g, row in enumerate(moved)}
    shifts["vtune"] = (k_vtune * 0.01 + float(k_groups @ vtune_wells), np.asarray(vtune_wells))
    shifts["ct"] = (k_ct * 1e-4 + float(k_groups @ ct_wells), np.asarray(ct_wells))
    return shifts


def test_fm_gains_undo_the_crosstalk_between_groups():
    k_groups = np.array([-80.0, -50.0, -120.0]) * MHZ
    moved = [[0.020, 0.004, 0.002], [0.003, 0.018, 0.005], [0.001, 0.002, 0.021]]
    shifts = static_case(k_groups, 250 * MHZ, -30e3 * MHZ, moved, [0.0005, 0.0003, 0.0002], [0.001, 0.0, -0.001])
    gains = osc_noise.fm_gains(shifts, 0.01, 1e-4)
    assert [gains[f"g{g}"] for g in range(3)] == pytest.approx(list(k_groups), rel=1e-9)
    assert gains["vtune"] == pytest.approx(250 * MHZ, rel=1e-9)
    assert gains["ct"] == pytest.approx(-30e3 * MHZ, rel=1e-9)


def test_fm_gains_fail_on_a_missing_run_or_a_group_that_did_not_move():
    moved = [[0.020, 0.0], [0.0, 0.018]]
    shifts = static_case([-1e9, -1e9], 1.5e9, -1e11, moved, [0.0, 0.0], [0.0, 0.0])
    for case in ("ct", "vtune", "g1"):
        partial = dict(shifts)
        del partial[case]
        with pytest.raises(NoiseError):
            osc_noise.fm_gains(partial, 0.01, 1e-4)
    still = static_case([-1e9, -1e9], 1.5e9, -1e11, [[0.020, 0.0], [0.0, 0.0002]], [0.0, 0.0], [0.0, 0.0])
    with pytest.raises(NoiseError):
        osc_noise.fm_gains(still, 0.01, 1e-4)
    shifts["g0"] = (float("nan"), shifts["g0"][1])
    with pytest.raises(NoiseError):
        osc_noise.fm_gains(shifts, 0.01, 1e-4)


def test_gain_check_passes_within_ten_percent_and_fails_at_eleven_either_way():
    k_vtune = 250 * MHZ
    for ratio in (0.91, 1.0, 1.09):
        miss = osc_noise.gain_miss([-0.4 * ratio * k_vtune, -0.6 * ratio * k_vtune], k_vtune)
        assert miss == pytest.approx(ratio - 1)
    for ratio in (0.89, 1.11):
        with pytest.raises(NoiseError):
            osc_noise.gain_miss([-0.4 * ratio * k_vtune, -0.6 * ratio * k_vtune], k_vtune)


def test_gain_check_fails_on_a_flipped_sign_no_groups_or_a_falling_vtune():
    with pytest.raises(NoiseError):
        osc_noise.gain_miss([250 * MHZ], 250 * MHZ)
    with pytest.raises(NoiseError):
        osc_noise.gain_miss([], 250 * MHZ)
    with pytest.raises(NoiseError):
        osc_noise.gain_miss([250 * MHZ], -250 * MHZ)
    with pytest.raises(NoiseError):
        osc_noise.gain_miss([float("nan")], 250 * MHZ)


def test_cycle_means_give_frequency_and_node_means():
    t = np.arange(0, 30 * T0, T0 / 200)
    wave = np.sin(2 * math.pi * F0 * (t - T0 / 4))
    node = 0.5 + 0.2 * np.sin(2 * math.pi * F0 * t) + 1e6 * t
    freq, means = osc_noise.cycle_means(t, wave, {"w": node}, 5, 8)
    assert freq == pytest.approx(np.full(8, F0), rel=1e-6)
    centres = (np.arange(5, 13) + 0.75) * T0
    assert means["w"] == pytest.approx(0.5 + 1e6 * centres, abs=1e-6)
    with pytest.raises(NoiseError):
        osc_noise.cycle_means(t, wave, {"w": node}, 20, 10)


def test_static_shift_cancels_the_start_up_both_runs_share():
    drift = 2e6 * np.exp(-np.arange(8) / 3.0)
    reference = (F0 + drift, {"a": 0.50 + 0.01 * drift / 2e6, "b": 0.52 + 0.01 * drift / 2e6})
    run = (F0 - 1.5e6 + drift, {"a": reference[1]["a"] + 0.020, "b": reference[1]["b"] + 0.016})
    omega, wells = osc_noise.static_shift(reference, run, [[0, 1]], ["a", "b"])
    assert omega == pytest.approx(-1.5e6 * 2 * math.pi, rel=1e-9)
    assert wells == pytest.approx([0.018], rel=1e-9)
    with pytest.raises(NoiseError):
        osc_noise.static_shift(reference, (run[0][:7], run[1]), [[0, 1]], ["a", "b"])


# LOCK POINTS OF THE BLOCKS BENCH

def test_noise_runs_at_the_largest_and_the_smallest_kvco():
    import blocks
    locks = {6: (0.389, 277e6), 7: (0.539, 246e6), 8: (0.702, 288e6)}
    assert blocks.noise_points(locks) == [8, 7]
    assert blocks.noise_points(dict(reversed(list(locks.items())))) == [8, 7]
    assert blocks.noise_points({7: (0.539, 246e6), 8: (float("nan"), float("nan"))}) == [7]
    with pytest.raises(blocks.BenchError):
        blocks.noise_points({8: (float("nan"), float("nan"))})


def test_the_worse_noise_run_signs_off_in_either_order():
    import blocks
    runs = [(8, {"pn_dbc": -107.65}), (7, {"pn_dbc": -108.4})]
    assert blocks.worse_noise(runs)[0] == 8
    assert blocks.worse_noise(runs[::-1])[0] == 8
    with pytest.raises(blocks.BenchError):
        blocks.worse_noise([])
