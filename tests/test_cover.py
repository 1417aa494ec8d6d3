import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cover  # noqa: E402

CORE = ".subckt vco_core vdd vss tank_p tank_n\n.ends vco_core\n"


def bench(env=None, args=()):
    clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    clean.update(env or {})
    return subprocess.run([sys.executable, "benches/cover.py", *args], cwd=ROOT, env=clean,
                          capture_output=True, text=True)


# MARGIN

def test_margin_of_equal_sides():
    assert cover.margin(6.60e9, 6.20e9) == pytest.approx(50e6)


@pytest.mark.parametrize("f_high, f_low, expected", [
    (6.62e9, 6.10e9, 70e6),     # top side short of the bottom's 150 MHz
    (6.75e9, 6.21e9, 40e6),     # bottom side short of the top's 200 MHz
])
def test_margin_takes_the_smaller_side(f_high, f_low, expected):
    assert cover.margin(f_high, f_low) == pytest.approx(expected)


@pytest.mark.parametrize("f_high, f_low, expected", [
    (6.50e9, 6.15e9, -50e6),
    (6.70e9, 6.30e9, -50e6),
    (6.45e9, 6.35e9, -100e6),
])
def test_margin_is_negative_where_a_side_falls_short(f_high, f_low, expected):
    assert cover.margin(f_high, f_low) == pytest.approx(expected)


@pytest.mark.parametrize("f_high, f_low", [
    (float("nan"), 6.2e9), (6.6e9, float("inf")), (None, 6.2e9), ("7 GHz", 6.2e9),
    (6.2e9, 6.6e9), (6.4e9, 6.4e9), (6.6e9, 0.0),
])
def test_margin_of_garbled_edges_fails(f_high, f_low):
    with pytest.raises(cover.BenchError):
        cover.margin(f_high, f_low)


# BAND EDGES

def test_edges_are_band_0_at_the_top_and_band_15_at_the_bottom():
    results = [{"band": 15, "vtune": 0.9, "f": 6.0e9}, {"band": 15, "vtune": 0.3, "f": 5.9e9},
               {"band": 0, "vtune": 0.3, "f": 6.8e9}, {"band": 0, "vtune": 0.9, "f": 7.0e9}]
    assert cover.edge_frequencies(results) == (7.0e9, 5.9e9)


def test_a_missing_edge_fails():
    with pytest.raises(cover.BenchError):
        cover.edge_frequencies([{"band": 0, "vtune": 0.9, "f": 7.0e9}])


# NETLIST

def test_loads_are_added_to_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    text = cover.with_loads(netlist, tmp_path).read_text()
    assert f".include {netlist.resolve()}" in text
    for cell in ("bias", "coil", "div2_cml"):
        assert f".include {ROOT / 'cells' / (cell + '.sp')}" in text


def test_a_load_already_in_the_netlist_is_not_added(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE + ".SUBCKT coil vdd vss p n ct\n.ends coil\n")
    text = cover.with_loads(netlist, tmp_path).read_text()
    assert "coil.sp" not in text
    assert "bias.sp" in text and "div2_cml.sp" in text


def test_a_netlist_without_the_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt coil vdd vss p n ct\n.ends coil\n")
    with pytest.raises(cover.BenchError):
        cover.with_loads(netlist, tmp_path)


# SIGN-OFF INPUTS

def test_bench_without_its_sign_off_inputs_fails():
    done = bench()
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert "cover_mhz" not in done.stdout


def test_bench_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n.temp 27\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}
    done = bench(env)
    assert done.returncode != 0
    assert "cover_mhz" not in done.stdout


def test_bench_with_a_garbled_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2V", "SIGNOFF_CORNER": "tt"}
    done = bench(env)
    assert done.returncode != 0
    assert "cover_mhz" not in done.stdout


# DRIFT AND PUSHING

class Given:
    def __init__(self, tmp_path, text):
        self.run_dir = tmp_path
        self.header = tmp_path / "header.spice"
        self.header.write_text(text)


HEADER = "* tt\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n.param coilq=11\n"


def test_variant_header_replaces_temperature_and_coil_q(tmp_path):
    text = cover.variant_header(Given(tmp_path, HEADER), "cold", temp=-40, coilq=12).read_text()
    assert ".temp -40\n" in text and ".param coilq=12\n" in text
    assert ".param vdd=1.2\n" in text and ".temp 27" not in text


def test_variant_header_replaces_the_supply(tmp_path):
    text = cover.variant_header(Given(tmp_path, HEADER), "low", vdd=1.18).read_text()
    assert ".param vdd=1.1800\n" in text and ".temp 27\n" in text


@pytest.mark.parametrize("text", [HEADER.replace(".param coilq=11\n", ""),
                                  HEADER + ".param coilq=10\n"])
def test_variant_header_without_exactly_one_coil_q_fails(tmp_path, text):
    with pytest.raises(cover.BenchError):
        cover.variant_header(Given(tmp_path, text), "hot", temp=105, coilq=10)


def edges(first_hz, second_hz, cycles=20):
    first = np.arange(cycles // 2 + 1) / first_hz
    second = first[-1] + np.arange(1, cycles // 2 + 1) / second_hz
    return np.concatenate([first, second])


def test_a_settled_run_keeps_its_frequency():
    result = {"band": 6, "vtune": 0.6, "f": 6.4e9, "edges": edges(6.4e9, 6.4e9 + 2e5)}
    assert cover.settled_frequency(result) == 6.4e9


@pytest.mark.parametrize("first, second", [(6.40e9, 6.41e9), (6.41e9, 6.40e9)])
def test_a_run_still_moving_fails(first, second):
    with pytest.raises(cover.BenchError, match="not settled"):
        cover.settled_frequency({"band": 6, "vtune": 0.6, "f": 6.4e9, "edges": edges(first, second)})


def approaching(time_constant, offset_hz, f_hz=6.4e9):
    """Edges of a run whose frequency starts offset_hz high and settles with time_constant."""
    t, found = 0.0, []
    while t < cover.SETTLED_STOP:
        t += 1 / (f_hz + offset_hz * np.exp(-t / time_constant))
        found.append(t)
    found = np.array(found)
    return found[found >= cover.SETTLED_FROM]


def test_the_counted_window_passes_a_slow_start_up():
    # fast_hot_high's runs start 11 MHz high at 1 ns and settle with about 2.7 ns
    edges = approaching(2.7e-9, 11e6 * np.exp(1 / 2.7))
    assert cover.settled_frequency({"band": 1, "vtune": 0.63, "f": 6.4e9, "edges": edges}) == 6.4e9


def test_a_run_with_too_few_edges_fails():
    with pytest.raises(cover.BenchError):
        cover.settled_frequency({"band": 6, "vtune": 0.6, "f": 6.4e9, "edges": edges(6.4e9, 6.4e9, cycles=6)})


def test_nearest_code_from_an_even_bank():
    # 1/f^2 rising by the same amount a code, from 6.8 GHz at code 0
    top = 1 / 6.8e9 ** 2
    step = (1 / 6.0e9 ** 2 - top) / 15
    f = [1 / np.sqrt(top + step * code) for code in range(16)]
    assert cover.nearest_code(f[0], f[15]) == 7
    assert cover.nearest_code(6.3e9, 6.0e9) == cover.TOP_BAND
    assert cover.nearest_code(6.6e9, 6.45e9) == cover.BOTTOM_BAND


def test_nearest_code_from_swapped_ends_fails():
    with pytest.raises(cover.BenchError):
        cover.nearest_code(6.0e9, 6.8e9)


@pytest.mark.parametrize("cold, hot, expected", [
    ((6.40e9, 6.45e9, 6.50e9), (6.39e9, 6.43e9, 6.50e9), 20e6),
    ((6.39e9, 6.43e9, 6.50e9), (6.40e9, 6.45e9, 6.50e9), 20e6),
    ((6.40e9, 6.45e9, 6.50e9), (6.40e9, 6.45e9, 6.53e9), 30e6),
])
def test_worst_drift_takes_the_largest_change_of_either_sign(cold, hot, expected):
    assert cover.worst_drift(cold, hot) == pytest.approx(expected)


@pytest.mark.parametrize("low, nominal, high, expected", [
    (6.402e9, 6.400e9, 6.399e9, 100e6),
    (6.401e9, 6.400e9, 6.398e9, 100e6),
    (6.399e9, 6.400e9, 6.4005e9, 50e6),
])
def test_worst_pushing_is_the_larger_step_over_20_mv(low, nominal, high, expected):
    assert cover.worst_pushing(low, nominal, high) == pytest.approx(expected)
