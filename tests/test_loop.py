import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import Filter, Loop  # noqa: E402

STRETCH = loop.STRETCH
LIMIT = 0.20                    # model_agreement row, as a fraction
VALUES = dict(r1=13.65e3, c1=27.1e-12, c2=0.233e-12, r3=2.38e3, c3=0.278e-12)  # fitted at tt with its loads
ICP = 250e-6
KVCO = 250e6
FREQUENCY_ERROR = loop.START_OFFSET * KVCO


def model(icp=1.0, kvco=1.0, r1=1.0):
    values = dict(VALUES, r1=VALUES["r1"] * r1)
    return Loop(ICP * icp, KVCO * kvco, Filter(**values))


def response(side, cycles, **scale):
    """Step of a model from the bench's start on one side, with the frequency error given in hertz."""
    loop_model = model(**scale)
    e0 = -side * loop.START_ERROR
    dv0 = side * FREQUENCY_ERROR / loop_model.kvco
    return loop_model.step(e0, dv0, cycles, vlock=0.6)[1]


def transistor_like(side, offset=5e-12):
    """The true model with a static offset and a ripple of 1 ps, as a transistor run shows them."""
    ripple = 1e-12 * np.cos(np.pi * np.arange(STRETCH + 1))
    return response(side, STRETCH + 1) + offset + ripple


def gap_of(side, **scale):
    return measure.response_gap(transistor_like(side), 5e-12, response(side, 3 * STRETCH + 1, **scale), 0.0,
                                STRETCH)


# START RULE

def start(vlock, vdd=1.2):
    return loop.start_of(SimpleNamespace(vdd=vdd), SimpleNamespace(vlock=vlock))


@pytest.mark.parametrize("low, high", [(0.5256, 0.7265), (0.59, 0.61)])
def test_lock_points_either_side_of_vmid_take_both_signs(low, high):
    (side_low, error_low), (side_high, error_high) = start(low), start(high)
    assert side_low == 1 and side_high == -1
    assert error_low < 0 < error_high


@pytest.mark.parametrize("vlock", [0.45, 0.75])
def test_the_frequency_error_pushes_the_phase_error_further(vlock):
    # vtune high runs the oscillator fast, so the feedback edge comes early and the error goes negative
    side, error = start(vlock)
    assert math.copysign(1, error) == -side
    assert abs(error) >= loop.MIN_START[0] and loop.START_OFFSET >= loop.MIN_START[1]


def test_the_rule_follows_the_supply_not_the_corner():
    assert start(0.55, vdd=1.08)[0] == -1
    assert start(0.55, vdd=1.2)[0] == 1


def test_no_table_is_keyed_by_corner():
    assert not hasattr(loop, "START") and not hasattr(loop, "PATH")


# AGREEMENT WITH THE MODEL

@pytest.mark.parametrize("side", [1, -1])
def test_the_true_model_agrees(side):
    gap = gap_of(side)
    assert gap["error"] < 0.05
    assert gap["scale"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("factor", [1.3, 0.7])
@pytest.mark.parametrize("part", ["icp", "kvco", "r1"])
def test_a_part_thirty_percent_off_fails(part, factor, side):
    assert gap_of(side, **{part: factor})["error"] > LIMIT


def test_a_faster_model_has_a_time_scale_below_one():
    faster, slower = gap_of(1, icp=1.3), gap_of(1, icp=0.7)
    assert faster["scale"] < 0.9 < 1.1 < slower["scale"]


def test_the_start_in_hertz_keeps_a_kvco_error_visible():
    # From a vtune offset instead, a higher Kvco also starts with a larger frequency error, and the same
    # wrong model came within the row
    scaled = model(kvco=1.3).step(-loop.START_ERROR, loop.START_OFFSET, 3 * STRETCH + 1, vlock=0.6)[1]
    from_volts = measure.response_gap(transistor_like(1), 5e-12, scaled, 0.0, STRETCH)
    assert from_volts["error"] < LIMIT < gap_of(1, kvco=1.3)["error"]


def test_an_offset_left_in_counts_against_the_model():
    kept = measure.response_gap(transistor_like(-1, 40e-12), 0.0, response(-1, 3 * STRETCH + 1), 0.0, STRETCH)
    removed = measure.response_gap(transistor_like(-1, 40e-12), 40e-12, response(-1, 3 * STRETCH + 1), 0.0,
                                   STRETCH)
    assert removed["error"] < 0.05 < kept["error"]


# SPUR OF THE LOCKED CYCLES

def locked_cycles(phase_peak, ripple_peak, settling=0.0):
    t = np.arange(0.0, 60e-9, 2e-12)
    tank = np.sin(2 * np.pi * 6.4e9 * t + phase_peak * np.sin(2 * np.pi * 200e6 * t) + settling * np.exp(-t / 40e-9))
    vtune = 0.5 + ripple_peak[0] * np.sin(2 * np.pi * 200e6 * t) + ripple_peak[1] * np.cos(2 * np.pi * 400e6 * t)
    waves = {"tank": tank, "vtune": vtune, "vdd": np.full(t.size, 1.2), "ivdd": np.full(t.size, -12e-3)}
    ref = 2e-9 + loop.REF_PERIOD * np.arange(loop.LOCK_CYCLES + 1)
    return t, waves, ref, np.linspace(6e-12, -4e-12, loop.LOCK_CYCLES)


def test_locked_figures_of_a_known_ripple(tmp_path):
    runner = loop.Runner(tmp_path, tmp_path / "h", tmp_path / "n", 1.2, "tt")
    figures = loop.locked_figures(runner, 250e6, locked_cycles(2e-3, (100e-6, 30e-6)))
    assert figures["lock_err_ps"] == pytest.approx(6.0)
    assert figures["cycles_per_ref"] == pytest.approx(32.0, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(14.4)
    assert figures["loop_spur1_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert figures["loop_spur2_dbc"] < -100
    # Kvco A / (2 n f_ref) for each harmonic n
    assert figures["loop_spur1_vtune_dbc"] == pytest.approx(20 * math.log10(250e6 * 100e-6 / 400e6), abs=0.05)
    assert figures["loop_spur2_vtune_dbc"] == pytest.approx(20 * math.log10(250e6 * 30e-6 / 800e6), abs=0.05)


def test_the_spur_is_found_under_the_loops_last_settling(tmp_path):
    # 8.5 ps of phase error still settling over the ten cycles, as at tt, is 0.34 rad at 6.4 GHz
    runner = loop.Runner(tmp_path, tmp_path / "h", tmp_path / "n", 1.2, "tt")
    figures = loop.locked_figures(runner, 250e6, locked_cycles(2.3e-4, (0.0, 0.0), settling=0.5))
    assert figures["loop_spur1_dbc"] == pytest.approx(20 * math.log10(2.3e-4 / 2), abs=0.5)
    assert figures["loop_spur2_dbc"] < -100


# GARBLED INPUTS

def test_a_nan_in_the_transistor_step_fails():
    step = transistor_like(1)
    step[4] = math.nan
    with pytest.raises(MeasureError):
        measure.response_gap(step, 5e-12, response(1, 3 * STRETCH + 1), 0.0, STRETCH)


def test_a_model_run_too_short_fails():
    with pytest.raises(MeasureError):
        measure.response_gap(transistor_like(1), 5e-12, response(1, 2 * STRETCH), 0.0, STRETCH)
