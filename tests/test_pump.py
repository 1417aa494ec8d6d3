import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# OSCILLATOR FREQUENCY AND KVCO

def test_frequency_of_a_sine():
    t = np.arange(0, 4e-9, 2.5e-12)
    v = 0.8 * np.sin(2 * np.pi * 6.4123e9 * t)
    assert pump.frequency(t, v, 2e-9) == pytest.approx(6.4123e9, rel=1e-4)


def test_frequency_needs_cycles_after_the_start():
    t = np.arange(0, 4e-9, 2.5e-12)
    v = 0.8 * np.sin(2 * np.pi * 6.4e9 * t)
    with pytest.raises(MeasureError):
        pump.frequency(t, v, 3.9e-9)


def test_kvco_at_6g4_is_the_plain_slope():
    assert pump.kvco_at_lock(6.39e9, 6.41e9, 0.55, 0.63) == pytest.approx(250e6, rel=1e-9)


def test_kvco_scales_with_the_cube_of_frequency():
    # a band at 3.2 GHz with the same slope is 8 times steeper at 6.4 GHz
    assert pump.kvco_at_lock(3.19e9, 3.21e9, 0.55, 0.63) == pytest.approx(2e9, rel=1e-9)


def test_kvco_refuses_swapped_points_and_a_falling_slope():
    with pytest.raises(MeasureError):
        pump.kvco_at_lock(6.39e9, 6.41e9, 0.63, 0.55)
    with pytest.raises(MeasureError):
        pump.kvco_at_lock(6.41e9, 6.39e9, 0.55, 0.63)
    with pytest.raises(MeasureError):
        pump.kvco_at_lock(float("nan"), 6.41e9, 0.55, 0.63)


# RIPPLE AND SPUR

def test_tone_amplitude_picks_the_reference_tone():
    t = np.arange(0, 100e-9, 1e-12)
    v = 0.6 + 1e-3 * np.sin(2 * np.pi * 200e6 * t + 0.7) + 3e-3 * np.sin(2 * np.pi * 400e6 * t)
    assert pump.tone_amplitude(t, v, 200e6, 40e-9, 10) == pytest.approx(1e-3, rel=1e-3)


def test_tone_window_must_lie_inside_the_waveform():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError):
        pump.tone_amplitude(t, v, 200e6, 15e-9, 10)


def test_spur_of_a_known_ripple():
    # 1 mV at 250 MHz/V is 250 kHz of deviation, an index of 1.25e-3, sidebands at 6.25e-4
    assert pump.spur_dbc(250e6, 1e-3) == pytest.approx(20 * math.log10(6.25e-4), abs=1e-6)
    assert pump.spur_dbc(250e6, 1e-3) == pytest.approx(-64.08, abs=0.01)


def test_spur_refuses_a_bad_kvco():
    with pytest.raises(MeasureError):
        pump.spur_dbc(-250e6, 1e-3)
    with pytest.raises(MeasureError):
        pump.spur_dbc(float("nan"), 1e-3)


# STATIC ERROR

def approach(final, cycles=40, per_cycle=0.9):
    n = np.arange(cycles)
    return final * (1 - per_cycle ** n)


def test_static_error_of_a_settled_run_has_no_tail():
    final, last_mean, tail = pump.static_error(np.full(40, 8e-12), last=10)
    assert final == pytest.approx(8e-12) and last_mean == pytest.approx(8e-12) and tail == 0


def test_static_error_adds_the_rest_of_an_exponential_approach():
    final, last_mean, tail = pump.static_error(approach(10e-12), last=10)
    assert final == pytest.approx(10e-12, abs=1e-15)
    assert last_mean < 9.9e-12
    assert tail == pytest.approx(10e-12 - last_mean, abs=1e-15)


def test_static_error_keeps_its_sign():
    final, _, tail = pump.static_error(approach(-9e-12), last=10)
    assert final == pytest.approx(-9e-12, abs=1e-15)
    assert tail < 0


def test_static_error_refuses_a_run_that_swings():
    errors = approach(10e-12)
    errors[-10:] -= 4e-12
    with pytest.raises(MeasureError):
        pump.static_error(errors, last=10)


def stretches(*means_ps):
    return np.repeat(np.array(means_ps) * 1e-12, 10)


@pytest.mark.parametrize("means", [(10.70, 11.60, 10.83), (-13.43, -15.06, -14.49), (12.65, 13.27, 12.48)])
def test_static_error_takes_a_small_wander_as_settled(means):
    final, last_mean, tail = pump.static_error(stretches(0.0, *means), last=10)
    assert final == pytest.approx(means[-1] * 1e-12) and tail == 0


def test_static_error_takes_a_small_slow_change_and_refuses_a_larger_one():
    final, _, tail = pump.static_error(stretches(0.0, 0.28, 0.28, 0.39), last=10)
    assert final == pytest.approx(0.39e-12) and tail == 0
    for means in [(5.0, 5.5, 6.0), (6.0, 5.5, 5.0)]:
        with pytest.raises(MeasureError):
            pump.static_error(stretches(0.0, *means), last=10)


def test_static_error_refuses_a_long_tail():
    with pytest.raises(MeasureError):
        pump.static_error(approach(20e-12, per_cycle=0.97), last=10)


def test_static_error_needs_three_stretches():
    with pytest.raises(MeasureError):
        pump.static_error(np.full(25, 1e-12), last=10)
    with pytest.raises(MeasureError):
        pump.static_error(np.array([1e-12] * 39 + [np.nan]), last=10)


# WORST OF THE THREE POINTS

def points(*pairs):
    return {f"p{k}": {"spe_ps": spe, "spur_dbc": spur} for k, (spe, spur) in enumerate(pairs)}


def test_worst_error_is_the_largest_magnitude_with_its_sign():
    assert pump.summary(points((8.0, -70), (-12.0, -65), (3.0, -80)))["spe_ps"] == -12.0
    assert pump.summary(points((3.0, -80), (-12.0, -65), (8.0, -70)))["spe_ps"] == -12.0
    assert pump.summary(points((-8.0, -70), (12.0, -65)))["spe_ps"] == 12.0


def test_worst_spur_is_the_highest():
    assert pump.summary(points((1.0, -70.0), (1.0, -45.0)))["spur_dbc"] == -45.0
    assert pump.summary(points((1.0, -45.0), (1.0, -70.0)))["spur_dbc"] == -45.0


def test_summary_refuses_no_points_or_a_missing_spur():
    with pytest.raises(MeasureError):
        pump.summary({})
    with pytest.raises(MeasureError):
        pump.summary(points((1.0, float("nan"))))


def test_an_unsettled_point_leaves_no_static_error_but_keeps_the_spur():
    for pairs in [((None, -40.0), (-12.0, -65)), ((-12.0, -65), (None, -40.0))]:
        result = pump.summary(points(*pairs))
        assert "spe_ps" not in result
        assert result["unsettled_points"] == 1
        assert result["spur_dbc"] == -40.0
    assert pump.summary(points((3.0, -70), (-4.0, -60)))["unsettled_points"] == 0


# MISMATCH HEADER

def test_mismatch_header_swaps_the_mos_sections_and_sets_the_seed():
    text = (CASES / "pump_header.spice").read_text()
    swapped = pump.mismatch_header(text, 7)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in swapped
    assert ".lib /kit/cornerMOShv.lib mos_ss_mismatch" in swapped
    assert ".lib /kit/cornerRES.lib res_wcs\n" in swapped
    assert ".option seed=7" in swapped and ".option seed=1" not in swapped


def test_mismatch_header_refuses_a_header_without_mos_sections():
    with pytest.raises(pump.BenchError):
        pump.mismatch_header(".lib /kit/cornerRES.lib res_wcs\n.option seed=1\n", 3)


def overshoot(final):
    # stretch means of a damped loop that rose past its final value and turned back by a little
    means = np.array([0.5, 0.927, 1.005, 0.998]) * final
    return np.repeat(means, 10)


@pytest.mark.parametrize("final", [17.3e-12, -15e-12])
def test_static_error_after_an_overshoot_is_the_last_stretch(final):
    result, last_mean, tail = pump.static_error(overshoot(final), last=10)
    assert result == pytest.approx(0.998 * final)
    assert last_mean == pytest.approx(0.998 * final)
    assert tail == 0


def test_static_error_refuses_a_large_turn_back():
    errors = overshoot(17.3e-12)
    errors[-10:] -= 2.5e-12
    with pytest.raises(MeasureError):
        pump.static_error(errors, last=10)


# TUNING POINTS

@pytest.mark.parametrize("share, expected", [(0.25, (0.25, 0.33)), (0.5, (0.46, 0.54)), (0.75, (0.67, 0.75))])
def test_tuning_points_stay_inside_the_window(share, expected):
    assert pump.tuning_shares(share) == pytest.approx(expected)


def test_static_error_takes_a_tail_that_is_small_against_a_large_error():
    final, last_mean, tail = pump.static_error(approach(-280e-12, per_cycle=0.9), last=10)
    assert final == pytest.approx(-280e-12, rel=0.01)
    assert abs(tail) > 6e-12
