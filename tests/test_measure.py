import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(period, delay, t_end, vdd=1.2, edge=40e-12, step=1e-12):
    t = np.arange(0.0, t_end, step)
    phase = np.mod(t - delay, period)
    ramp_up = np.clip(phase / edge, 0, 1)
    ramp_down = np.clip((phase - period / 2) / edge, 0, 1)
    return t, vdd * (ramp_up - ramp_down)


# EDGES

def test_rising_crossing_of_a_ramp_is_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.4, 1.2])
    assert measure.crossings(t, v, 0.6, "rise") == pytest.approx([1.25])


def test_rise_and_fall_are_not_swapped():
    t, v = square(5e-9, 1e-9, 20e-9)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    assert rises[0] == pytest.approx(1e-9 + 20e-12, abs=1e-13)
    assert falls[0] == pytest.approx(1e-9 + 2.5e-9 + 20e-12, abs=1e-13)
    assert np.diff(rises) == pytest.approx([5e-9] * (rises.size - 1), abs=1e-13)


def test_sine_crossings_give_its_frequency():
    f = 6.4e9
    t = np.arange(0, 10e-9, 3e-12)
    edges = measure.crossings(t, np.sin(2 * np.pi * f * t + 0.3), 0.0, "rise")
    assert (edges.size - 1) / (edges[-1] - edges[0]) == pytest.approx(f, rel=1e-5)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5)


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# PHASE ERROR

def test_lagging_feedback_gives_positive_error():
    ref = np.array([1e-9, 6e-9, 11e-9])
    fb = ref + 40e-12
    assert measure.phase_errors(ref, fb, 5e-9) == pytest.approx([40e-12] * 3)


def test_leading_feedback_gives_negative_error():
    ref = np.array([1e-9, 6e-9])
    fb = ref - 25e-12
    assert measure.phase_errors(ref, fb, 5e-9) == pytest.approx([-25e-12] * 2)


def test_errors_pair_each_reference_edge_with_its_own_feedback_edge():
    ref = np.array([1e-9, 6e-9, 11e-9])
    fb = np.array([1.01e-9, 5.98e-9, 11.03e-9, 16e-9])
    assert measure.phase_errors(ref, fb, 5e-9) == pytest.approx([10e-12, -20e-12, 30e-12])


def test_missing_feedback_edge_fails():
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9, 6e-9], [1e-9], 5e-9)


@pytest.mark.parametrize("ref, fb, period", [
    ([1e-9, math.nan], [1e-9, 6e-9], 5e-9),
    ([1e-9, 6e-9], [math.nan, 6e-9], 5e-9),
    ([1e-9, 6e-9], [1e-9, 6e-9], math.nan),
    ([1e-9, 6e-9], [1e-9, 6e-9], -5e-9),
])
def test_nan_edge_or_period_fails(ref, fb, period):
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, fb, period)


def test_no_edges_fail():
    with pytest.raises(MeasureError):
        measure.phase_errors([], [1e-9], 5e-9)


@pytest.mark.parametrize("values", [[3.0, -7.0, 5.0], [5.0, -7.0, 3.0], [-7.0, 5.0, 3.0], [3.0, 5.0, -7.0]])
def test_worst_is_the_largest_magnitude_in_any_order(values):
    assert measure.worst_abs(values) == -7.0


@pytest.mark.parametrize("values", [[2.0, 9.0], [9.0, 2.0]])
def test_worst_of_two_unequal_values_in_both_orders(values):
    assert measure.worst_abs(values) == 9.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst_abs([])


# CYCLE COUNT

def test_thirty_two_cycles_per_reference_cycle():
    f = 6.4e9
    edges = (np.arange(4000) + 0.37) / f
    assert measure.cycles_between(edges, 1e-7, 1.5e-7) / 10 == pytest.approx(32.0, abs=1e-6)


def test_count_resolves_a_fraction_of_a_cycle():
    f = 6.4e9 * (1 + 1e-4)
    edges = np.arange(4000) / f
    assert measure.cycles_between(edges, 1e-7, 1.5e-7) / 10 == pytest.approx(32.0032, abs=1e-5)


def test_window_outside_the_crossings_fails():
    edges = np.arange(100) / 6.4e9
    with pytest.raises(MeasureError):
        measure.cycles_between(edges, 0.0, 1e-6)


def test_reversed_window_fails():
    edges = np.arange(1000) / 6.4e9
    with pytest.raises(MeasureError):
        measure.cycles_between(edges, 5e-8, 1e-8)


def test_crossings_out_of_order_fail():
    edges = np.arange(1000) / 6.4e9
    edges[500], edges[501] = edges[501], edges[500]
    with pytest.raises(MeasureError):
        measure.cycles_between(edges, 1e-8, 1e-7)


@pytest.mark.parametrize("where", ["edge", "start", "end"])
def test_count_with_a_nan_fails(where):
    edges = np.arange(1000) / 6.4e9
    t_start, t_end = 1e-8, 1e-7
    if where == "edge":
        edges[300] = math.nan
    elif where == "start":
        t_start = math.nan
    else:
        t_end = math.nan
    with pytest.raises(MeasureError):
        measure.cycles_between(edges, t_start, t_end)


# POWER

def test_power_of_a_supply_delivering_ten_milliamps():
    t = np.linspace(0, 1e-6, 1001)
    v = np.full_like(t, 1.2)
    i = np.full_like(t, -10e-3)
    assert measure.average_power(t, v, i, 0.2e-6, 0.7e-6) == pytest.approx(12e-3, rel=1e-9)


def test_power_averages_only_inside_the_window():
    t = np.linspace(0, 1e-6, 1001)
    v = np.full_like(t, 1.2)
    i = np.where(t < 0.5e-6, -20e-3, -10e-3)
    assert measure.average_power(t, v, i, 0.6e-6, 0.9e-6) == pytest.approx(12e-3, rel=1e-6)
    assert measure.average_power(t, v, i, 0.1e-6, 0.4e-6) == pytest.approx(24e-3, rel=1e-6)


def test_power_window_outside_the_run_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.average_power(t, np.ones(11), -np.ones(11), 0.5e-6, 2e-6)


# CORRECTION

def test_correction_is_positive_when_the_error_shrinks():
    assert measure.correction(40e-12, 10e-12) == pytest.approx(30e-12)
    assert measure.correction(-40e-12, -10e-12) == pytest.approx(30e-12)


def test_correction_is_negative_when_the_error_grows():
    assert measure.correction(40e-12, 70e-12) == pytest.approx(-30e-12)
    assert measure.correction(-40e-12, -70e-12) == pytest.approx(-30e-12)


def test_an_overshoot_never_counts_as_correction():
    assert measure.correction(-60e-12, 150e-12) == pytest.approx(-90e-12)
    assert measure.correction(60e-12, -150e-12) == pytest.approx(-90e-12)


def test_a_sign_change_counts_only_the_smaller_magnitude():
    assert measure.correction(40e-12, -10e-12) == pytest.approx(30e-12)
    assert measure.correction(-10e-12, 40e-12) == pytest.approx(-30e-12)


def test_correction_from_zero_fails():
    with pytest.raises(MeasureError):
        measure.correction(0.0, 1e-12)
    with pytest.raises(MeasureError):
        measure.correction(math.nan, 1e-12)
    with pytest.raises(MeasureError):
        measure.correction(1e-12, math.nan)


# WAVEFORM FILES

def test_wrdata_columns_are_read_by_name(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n1e-9 3 1e-9 7\n2e-9 4 2e-9 8\n")
    t, waves = measure.read_wrdata(path, ["a", "b"])
    assert t == pytest.approx([0, 1e-9, 2e-9])
    assert waves["a"] == pytest.approx([1, 3, 4])
    assert waves["b"] == pytest.approx([5, 7, 8])


def test_wrdata_with_the_wrong_columns_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b", "c"])


def test_missing_or_garbled_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])
    path = tmp_path / "bad.txt"
    path.write_text("0 1\nx y\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a"])


# STEP RESPONSES AGAINST EACH OTHER

STRETCH = 30
LIMIT = 0.20                    # model_agreement row, as a fraction


def ringing(scale=1.0, overshoot=1.0, cycles=3 * STRETCH + 1):
    k = np.arange(cycles) / scale
    wave = 400e-12 * np.exp(-k / 12) * np.cos(2 * np.pi * k / 40)
    return np.where(wave < 0, overshoot * wave, wave)


def decay(hump=0.0, cycles=3 * STRETCH + 1):
    """A response that never crosses zero, with a hump of the given height added to its fall."""
    k = np.arange(cycles, dtype=float)
    return 300e-12 * (np.exp(-k / 8) + hump * (k / 5) * np.exp(-k / 5))


def test_the_same_response_shows_no_gap():
    gap = measure.response_gap(ringing(), 0.0, ringing(), 0.0, STRETCH)
    assert gap["error"] == pytest.approx(0.0, abs=1e-3)
    assert gap["scale"] == pytest.approx(1.0, abs=1e-3)


def test_a_timing_gap_alone_is_reported():
    gap = measure.response_gap(ringing(), 0.0, ringing(scale=1.25), 0.0, STRETCH)
    assert gap["error"] == pytest.approx(max(gap["gaps"].values()))
    assert gap["gaps"]["timing"] == pytest.approx(0.25, abs=0.01)
    assert gap["error"] == pytest.approx(0.25, abs=0.01)


@pytest.mark.parametrize("reference, other", [(1.0, 2.5), (2.5, 1.0)])
def test_an_overshoot_gap_is_taken_in_either_order(reference, other):
    gap = measure.response_gap(ringing(overshoot=reference), 0.0, ringing(overshoot=other), 0.0, STRETCH)
    over = abs(np.min(ringing(overshoot=other)[:STRETCH + 1]) - np.min(ringing(overshoot=reference)[:STRETCH + 1]))
    assert gap["gaps"]["overshoot"] == pytest.approx(over / 400e-12, rel=1e-6)
    assert gap["error"] >= gap["gaps"]["overshoot"]
    assert gap["error"] > LIMIT


@pytest.mark.parametrize("reference, other", [(0.0, 0.4), (0.4, 0.0)])
def test_a_monotonic_response_with_another_shape_is_seen(reference, other):
    assert np.all(np.diff(decay(0.4)) < 0)
    gap = measure.response_gap(decay(reference), 0.0, decay(other), 0.0, STRETCH)
    k = np.arange(STRETCH + 1)
    assert gap["gaps"]["area"] == pytest.approx(np.mean(0.4 * (k / 5) * np.exp(-k / 5)), rel=1e-6)
    assert gap["gaps"]["zero"] == 0.0 and gap["gaps"]["overshoot"] == 0.0
    assert gap["error"] > LIMIT


def test_the_area_gap_counts_the_offset_left_in():
    gap = measure.response_gap(decay() + 30e-12, 0.0, decay(), 0.0, STRETCH)
    # normalised by the reference's own start, offset included
    assert gap["gaps"]["area"] == pytest.approx(30 / 330, rel=1e-6)


def test_a_nan_in_either_response_fails():
    reference, other = ringing(), ringing()
    reference[3] = math.nan
    with pytest.raises(MeasureError):
        measure.response_gap(reference, 0.0, ringing(), 0.0, STRETCH)
    other[40] = math.nan
    with pytest.raises(MeasureError):
        measure.response_gap(ringing(), 0.0, other, 0.0, STRETCH)
    with pytest.raises(MeasureError):
        measure.response_gap(ringing(), math.nan, ringing(), 0.0, STRETCH)


def test_responses_too_short_fail():
    with pytest.raises(MeasureError):
        measure.response_gap(ringing(cycles=STRETCH), 0.0, ringing(), 0.0, STRETCH)
    with pytest.raises(MeasureError):
        measure.response_gap(ringing(), 0.0, ringing(cycles=2 * STRETCH), 0.0, STRETCH)


def test_starts_on_opposite_sides_fail():
    with pytest.raises(MeasureError):
        measure.response_gap(ringing(), 0.0, -ringing(), 0.0, STRETCH)


def test_no_time_scale_within_range_fails():
    with pytest.raises(MeasureError):
        measure.response_gap(decay(), 0.0, np.full(3 * STRETCH + 1, 300e-12), 0.0, STRETCH)


def test_first_zero_crossing_is_interpolated():
    assert measure._zero_crossing(np.array([3.0, 1.0, -1.0, -2.0])) == pytest.approx(1.5)
    assert measure._zero_crossing(np.array([-2.0, -1.0, 3.0])) == pytest.approx(1.25)
    assert measure._zero_crossing(np.array([2.0, 1.0, 0.5])) is None


# TONES AND SIDEBANDS

def test_tones_of_a_known_ripple_on_a_drift():
    t = np.sort(np.random.default_rng(7).uniform(0.0, 50e-9, 4000))
    x = 0.5 + 2e6 * t + 1e-4 * np.sin(2 * np.pi * 200e6 * t + 0.3) + 2.5e-5 * np.cos(2 * np.pi * 400e6 * t)
    assert measure.tone_amplitudes(t, x, 200e6, (1, 2)) == pytest.approx([1e-4, 2.5e-5], rel=1e-6)


def test_harmonics_are_not_swapped():
    t = np.linspace(0.0, 50e-9, 3001)
    x = 3e-5 * np.sin(2 * np.pi * 400e6 * t)
    first, second = measure.tone_amplitudes(t, x, 200e6, (1, 2))
    assert first == pytest.approx(0.0, abs=1e-9) and second == pytest.approx(3e-5, rel=1e-6)


def test_sideband_of_a_known_phase_amplitude():
    assert measure.sideband_dbc(2e-3) == pytest.approx(-60.0)
    assert measure.sideband_dbc(0.0) == -math.inf


@pytest.mark.parametrize("value", [math.nan, -1e-3, math.inf])
def test_garbled_phase_amplitude_fails(value):
    with pytest.raises(MeasureError):
        measure.sideband_dbc(value)


def test_tones_from_too_short_or_garbled_input_fail():
    t = np.linspace(0.0, 50e-9, 3001)
    with pytest.raises(MeasureError):
        measure.tone_amplitudes(t[:10], t[:10], 200e6)
    with pytest.raises(MeasureError):
        measure.tone_amplitudes(t[:200], np.ones(200), 200e6)
    x = np.sin(2 * np.pi * 200e6 * t)
    x[5] = math.nan
    with pytest.raises(MeasureError):
        measure.tone_amplitudes(t, x, 200e6)
    with pytest.raises(MeasureError):
        measure.tone_amplitudes(t, np.sin(2 * np.pi * 200e6 * t), 0.0)


# CHARGE AND BALANCE

def test_charge_of_a_pulse_with_the_window_cut_between_samples():
    t = np.arange(0, 5e-9, 10e-12)
    i = np.where((t >= 1e-9) & (t < 1.1e-9), 300e-6, 0.0)
    assert measure.charge(t, i, 0.0, 4.9e-9) == pytest.approx(30e-15, rel=0.05)
    assert measure.charge(t, np.full_like(t, 2e-6), 1.005e-9, 2.005e-9) == pytest.approx(2e-15, rel=1e-9)


def test_charge_window_outside_the_waveform_fails():
    t = np.arange(0, 5e-9, 10e-12)
    with pytest.raises(MeasureError):
        measure.charge(t, np.zeros_like(t), 1e-9, 6e-9)
    with pytest.raises(MeasureError):
        measure.charge(t, np.zeros_like(t), 2e-9, 1e-9)


@pytest.mark.parametrize("slope", [0.3e-3, -0.3e-3])
def test_balance_zero_of_a_known_line_either_slope(slope):
    lags = np.array([-30, -15, 0, 15, 30]) * 1e-12
    zero, found_slope = measure.balance_zero(lags, slope * (lags - 6e-12))
    assert zero == pytest.approx(6e-12, abs=1e-16)
    assert found_slope == pytest.approx(slope)


def test_balance_zero_on_a_sample_is_that_lag():
    assert measure.balance_zero([-1.0, 0.0, 1.0], [-2.0, 0.0, 2.0])[0] == pytest.approx(0.0)


@pytest.mark.parametrize("lags, charges", [
    ([-30e-12, 0.0, 30e-12], [1e-15, 2e-15, 3e-15]),
    ([-30e-12, 0.0, 30e-12], [-1e-15, 2e-15, -3e-15]),
    ([0.0, -30e-12, 30e-12], [-1e-15, -2e-15, 3e-15]),
    ([-30e-12, 0.0, 30e-12], [-1e-15, float("nan"), 3e-15]),
    ([0.0], [1e-15]),
])
def test_balance_zero_fails_without_a_single_crossing_or_on_garbled_input(lags, charges):
    with pytest.raises(MeasureError):
        measure.balance_zero(lags, charges)


def test_a_crossing_needs_an_excursion_past_the_resolution():
    # a graze of 0.1 past zero is within a resolution of 0.5, in either direction of approach
    assert measure._zero_crossing(np.array([3.0, 1.0, -0.1, 0.05, -0.1]), 0.5) is None
    assert measure._zero_crossing(np.array([-3.0, -1.0, 0.1, -0.05]), 0.5) is None
    # the crossing that leads into an excursion of 1.0 is taken, not an earlier graze
    assert measure._zero_crossing(np.array([3.0, 1.0, -0.1, 0.2, 1.0, -1.0]), 0.5) == pytest.approx(4.5)
    assert measure._zero_crossing(np.array([-3.0, -1.0, 1.0, 2.0]), 0.5) == pytest.approx(1.5)
    # with no resolution the first crossing stands, as before
    assert measure._zero_crossing(np.array([3.0, 1.0, -0.1, 0.2, 1.0, -1.0])) == pytest.approx(1 + 1 / 1.1)


def graze(depth, cycles=3 * STRETCH + 1):
    """decay() with a dip of depth of its start about cycle 25, where decay() is down to 4.4% of its start."""
    k = np.arange(cycles, dtype=float)
    return 300e-12 * (np.exp(-k / 8) - depth * np.exp(-((k - 25) / 4) ** 2))


@pytest.mark.parametrize("reference, other", [(graze(0.05), decay(0.0)), (decay(0.0), graze(0.05))])
def test_a_graze_within_the_resolution_in_either_response_is_no_zero_gap(reference, other):
    assert -0.01 * 300e-12 < np.min(graze(0.05)) < 0
    gap = measure.response_gap(reference, 0.0, other, 0.0, STRETCH)
    assert gap["gaps"]["zero"] == 0.0
    assert math.isnan(gap["zero_ref"])


def test_a_crossing_past_the_resolution_that_the_other_lacks_is_still_an_infinite_zero_gap():
    assert np.min(graze(0.1)) < -0.05 * 300e-12
    gap = measure.response_gap(graze(0.1), 0.0, decay(0.0), 0.0, STRETCH)
    assert gap["zero_ref"] == pytest.approx(25, abs=5)
    assert gap["gaps"]["zero"] == math.inf
