import math
import subprocess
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
    assert abs(pump.ripple_tones(t, v, 40e-9, 10)[0]) == pytest.approx(1e-3, rel=1e-3)
    assert abs(pump.ripple_tones(t, v, 40e-9, 10)[1]) == pytest.approx(3e-3, rel=1e-3)


def test_tone_window_must_lie_inside_the_waveform():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError):
        pump.ripple_tones(t, v, 15e-9, 10)


def test_spur_of_a_known_ripple():
    # 1 mV at 250 MHz/V is 250 kHz of deviation, an index of 1.25e-3, sidebands at 6.25e-4
    assert pump.spur_dbc(250e6, 1e-3) == pytest.approx(20 * math.log10(6.25e-4), abs=1e-6)
    assert pump.spur_dbc(250e6, 1e-3) == pytest.approx(-64.08, abs=0.01)


def test_spur_refuses_a_bad_kvco():
    with pytest.raises(MeasureError):
        pump.spur_dbc(-250e6, 1e-3)
    with pytest.raises(MeasureError):
        pump.spur_dbc(float("nan"), 1e-3)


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


# TUNING POINTS

@pytest.mark.parametrize("share, expected", [(0.25, (0.25, 0.33)), (0.5, (0.46, 0.54)), (0.75, (0.67, 0.75))])
def test_tuning_points_stay_inside_the_window(share, expected):
    assert pump.tuning_shares(share) == pytest.approx(expected)


# RIPPLE HARMONICS

def ripple(t, first, second, start=40e-9):
    x = t - start
    return (0.6 + 3e-3 * np.exp(-x / 16e-9) + first * np.cos(2 * np.pi * 200e6 * x + 0.4)
            + second * np.cos(2 * np.pi * 400e6 * x - 1.1) + 0.2e-3 * np.cos(2 * np.pi * 600e6 * x))


def test_ripple_tones_separate_the_harmonics_from_a_settling_trend():
    t = np.arange(0, 60e-9, 1e-12)
    for first, second in [(1e-3, 0.5e-3), (0.5e-3, 1e-3)]:
        tones = pump.ripple_tones(t, ripple(t, first, second), 40e-9, 2)
        assert abs(tones[0]) == pytest.approx(first, rel=0.02)
        assert abs(tones[1]) == pytest.approx(second, rel=0.02)
    assert np.angle(pump.ripple_tones(t, ripple(t, 1e-3, 0.5e-3), 40e-9, 2)[0]) == pytest.approx(0.4, abs=0.02)


def test_second_spur_is_judged_at_twice_the_reference():
    assert pump.spur_dbc(250e6, 1e-3, 400e6) == pytest.approx(pump.spur_dbc(250e6, 1e-3) - 20 * math.log10(2))


# OPERATING POINT

def test_transient_fallback_is_read_from_captured_logs():
    # bias bench at slow_cold, where the ramp succeeded, and the tt charge deck with gmin and source
    # stepping switched off, where it failed
    assert pump.transient_fallback((CASES / "pump_op_fallback.log").read_text())
    assert pump.transient_fallback((CASES / "pump_op_fallback_failed.log").read_text())
    assert not pump.transient_fallback((CASES / "pump_op_direct.log").read_text())


def write_wrdata(path, t, columns):
    table = np.column_stack([value for column in columns for value in (t, column)])
    np.savetxt(path, table)


def test_preset_nodes_off_their_presets_are_named(tmp_path):
    vdd = 1.2
    values = [vdd if value == "VDD" else 0.0 for value in pump.PFD_PRESETS.values()]
    t = np.array([0.0, 1e-12])
    write_wrdata(tmp_path / "preset.txt", t, [np.full(2, value) for value in values])
    assert pump.preset_misses(tmp_path, vdd) == {}
    values[list(pump.PFD_PRESETS).index("xpfd.qbup")] = 0.43
    write_wrdata(tmp_path / "preset.txt", t, [np.full(2, value) for value in values])
    assert pump.preset_misses(tmp_path, vdd) == {"xpfd.qbup": pytest.approx(0.43)}


def test_preset_check_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        pump.preset_misses(tmp_path, 1.2)


# CHARGE BALANCE

VDD = 1.2
SLOPE = 0.3e-15 / 1e-12        # 300 uA of pump current


def square(t, edges, vdd=VDD):
    v = np.zeros_like(t)
    for edge in edges:
        v += vdd * (np.clip((t - edge) / pump.EDGE, 0, 1) - np.clip((t - edge - 2.5e-9) / pump.EDGE, 0, 1))
    return v


def balance_run(path, lags, zero, slope=SLOPE, leakage=0.0, extra=lambda cycle: 0.0):
    """A charge.txt of a pump whose net charge a cycle is slope (lag - zero) plus extra(cycle of its lag), in
    100 ps pulses after ref."""
    ref_edges, cycle_lags = pump.lag_schedule(lags)
    t = np.arange(0, ref_edges[-1] + 4e-9, 2e-12)
    probe = np.full_like(t, leakage)
    width = 30e-12
    per_lag = pump.SETTLE + pump.MEASURED
    for n, (edge, lag) in enumerate(zip(ref_edges, cycle_lags)):
        pulse = np.exp(-0.5 * ((t - edge - 0.25e-9) / width) ** 2) / (width * math.sqrt(2 * math.pi))
        probe += (slope * (lag - zero) + extra(n % per_lag)) * pulse
    ref = square(t, ref_edges)
    fb = square(t, ref_edges + cycle_lags)
    vtune = 0.6 + 1e-3 * np.cos(2 * np.pi * 200e6 * t)
    write_wrdata(path / "charge.txt", t, [ref, fb, vtune, probe, probe - leakage])


@pytest.mark.parametrize("zero", [7e-12, -22e-12, 0.0])
def test_balance_finds_a_known_lag(tmp_path, zero):
    balance_run(tmp_path, pump.LAGS, zero)
    steps, leakage = pump.cycle_charges(tmp_path, VDD, pump.LAGS)
    assert [step["lag"] for step in steps] == pytest.approx(pump.LAGS, abs=0.05e-12)
    assert steps[0]["charge"] == pytest.approx(SLOPE * (pump.LAGS[0] - zero), rel=0.01)
    found, slope, tones = pump.balance(steps)
    assert found == pytest.approx(zero, abs=0.1e-12)
    assert slope == pytest.approx(SLOPE, rel=0.01)
    assert tones[0] == pytest.approx(1e-3, rel=0.01) and tones[1] < 1e-5


def test_cycles_that_alternate_leave_the_charge_and_its_settling_alone(tmp_path):
    balance_run(tmp_path, pump.LAGS, 0.0, extra=lambda cycle: 0.4e-15 * (-1) ** cycle)
    steps, _ = pump.cycle_charges(tmp_path, VDD, pump.LAGS)
    assert steps[0]["charge"] == pytest.approx(SLOPE * pump.LAGS[0], abs=0.01e-15)
    assert max(step["spread"] for step in steps) < 0.01e-15


def test_a_charge_still_moving_shows_as_the_move_of_the_judged_mean_in_one_cycle(tmp_path):
    balance_run(tmp_path, pump.LAGS, 0.0, extra=lambda cycle: 0.3e-15 * cycle)
    steps, _ = pump.cycle_charges(tmp_path, VDD, pump.LAGS)
    assert [step["spread"] for step in steps] == pytest.approx([0.3e-15] * len(steps), abs=0.01e-15)


def test_late_feedback_is_a_positive_lag(tmp_path):
    lags = (10e-12, 20e-12, 30e-12)
    balance_run(tmp_path, lags, 25e-12)
    steps, _ = pump.cycle_charges(tmp_path, VDD, lags)
    assert [step["lag"] for step in steps] == pytest.approx(lags, abs=0.05e-12)
    assert pump.balance(steps)[0] == pytest.approx(25e-12, abs=0.1e-12)


def test_leakage_of_the_filter_loads_counts_in_the_balance(tmp_path):
    # 30 nA drawn by the loads for a whole cycle is 0.15 fC, half a picosecond of pump current
    balance_run(tmp_path, pump.LAGS, 5e-12, leakage=30e-9)
    steps, leakage = pump.cycle_charges(tmp_path, VDD, pump.LAGS)
    assert leakage == pytest.approx(30e-9)
    assert pump.balance(steps)[0] == pytest.approx(5e-12, abs=0.1e-12)


def test_balance_refuses_a_charge_that_falls_with_the_lag(tmp_path):
    balance_run(tmp_path, pump.LAGS, 5e-12, slope=-SLOPE)
    steps, _ = pump.cycle_charges(tmp_path, VDD, pump.LAGS)
    with pytest.raises(MeasureError):
        pump.balance(steps)


def test_balance_without_a_crossing_fails_and_the_next_sweep_is_centred_on_the_line(tmp_path):
    balance_run(tmp_path, pump.LAGS, -270e-12)
    steps, _ = pump.cycle_charges(tmp_path, VDD, pump.LAGS)
    with pytest.raises(MeasureError):
        pump.balance(steps)
    lags = pump.next_lags([step["lag"] for step in steps], [step["charge"] for step in steps])
    assert lags[len(lags) // 2] == pytest.approx(-270e-12, abs=0.5e-12)
    assert np.diff(lags) == pytest.approx([pump.LAG_STEP] * (len(pump.LAGS) - 1))


def test_next_sweep_beyond_the_quiet_time_fails():
    with pytest.raises(MeasureError):
        pump.next_lags([0.0, 15e-12], [-300e-15, -299e-15])


def test_a_missing_reference_edge_fails(tmp_path):
    balance_run(tmp_path, pump.LAGS, 0.0)
    with pytest.raises(pump.BenchError):
        pump.cycle_charges(tmp_path, VDD, pump.LAGS + (45e-12,))


# WORST OF THE THREE POINTS

def points(*rows):
    return {f"p{k}": {"spe_ps": spe, "spur_dbc": spur, "spur2_dbc": spur2}
            for k, (spe, spur, spur2) in enumerate(rows)}


def test_worst_error_is_the_largest_magnitude_with_its_sign():
    assert pump.summary(points((8.0, -70, -80), (-12.0, -65, -75), (3.0, -80, -90)))["spe_ps"] == -12.0
    assert pump.summary(points((3.0, -80, -90), (-12.0, -65, -75), (8.0, -70, -80)))["spe_ps"] == -12.0
    assert pump.summary(points((-8.0, -70, -80), (12.0, -65, -75)))["spe_ps"] == 12.0


def test_worst_spurs_are_the_highest_of_each_harmonic():
    for rows in [((1.0, -70.0, -48.0), (1.0, -45.0, -80.0)), ((1.0, -45.0, -80.0), (1.0, -70.0, -48.0))]:
        result = pump.summary(points(*rows))
        assert result["spur_dbc"] == -45.0 and result["spur2_dbc"] == -48.0


def test_summary_without_spur_gives_the_worst_error_alone_and_still_refuses_a_missing_one():
    rows = {"p0": {"spe_ps": -3.0}, "p1": {"spe_ps": 9.5}}
    assert pump.summary(rows, spur=False) == {"spe_ps": 9.5}
    assert pump.summary(dict(reversed(list(rows.items()))), spur=False) == {"spe_ps": 9.5}
    with pytest.raises(MeasureError):
        pump.summary({"p0": {"spe_ps": float("nan")}}, spur=False)
    with pytest.raises(MeasureError):
        pump.summary({}, spur=False)


def test_summary_refuses_no_points_a_missing_spur_or_a_missing_error():
    with pytest.raises(MeasureError):
        pump.summary({})
    with pytest.raises(MeasureError):
        pump.summary(points((1.0, float("nan"), -80.0)))
    with pytest.raises(MeasureError):
        pump.summary(points((float("nan"), -70.0, -80.0)))


# FEEDBACK FROM THE DIVIDER'S OUTPUT BUFFER

def ramp(t, start, width, vdd=VDD):
    return vdd * np.clip((t - start) / width, 0, 1)


def test_rise_time_of_a_linear_ramp_is_sixty_percent_of_it():
    t = np.arange(0, 2e-9, 0.1e-12)
    v = ramp(t, 0.5e-9, 50e-12) - ramp(t, 1.5e-9, 100e-12)
    assert pump.rise_times(t, v, VDD) == pytest.approx([30e-12], abs=0.05e-12)
    assert pump.rise_times(t, VDD - v, VDD) == pytest.approx([60e-12], abs=0.05e-12)


def test_rise_time_needs_a_whole_rising_edge():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        pump.rise_times(t, VDD - ramp(t, 0.2e-9, 50e-12), VDD)


def divider_waves(fb_edges, q4_rise_at=1.0e-9, rise=50e-12, fall=100e-12):
    t = np.arange(0, pump.CALIBRATION_RUN, 0.5e-12)
    q4 = ramp(t, q4_rise_at - rise / 2, rise) - ramp(t, q4_rise_at + 2.5e-9 - fall / 2, fall)
    fb = sum(ramp(t, edge - 10e-12, 20e-12) - ramp(t, edge + 2.5e-9 - 10e-12, 20e-12) for edge in fb_edges)
    return t, fb, q4


def test_divider_edges_give_the_last_stage_and_the_buffer_delay():
    t, fb, q4 = divider_waves([1.2e-9, 6.2e-9])
    edges = pump.divider_edges(t, fb, q4, VDD)
    assert edges["q4_rise"] == pytest.approx(30e-12, abs=0.1e-12)
    assert edges["q4_fall"] == pytest.approx(60e-12, abs=0.1e-12)
    assert edges["buffer_delay"] == pytest.approx(0.2e-9, abs=0.1e-12)


@pytest.mark.parametrize("fb_edges", [[1.2e-9], [1.2e-9, 4.2e-9], []])
def test_divider_edges_fail_without_a_division_by_16(fb_edges):
    t, fb, q4 = divider_waves(fb_edges)
    if not fb_edges:
        fb = np.zeros_like(t)
    with pytest.raises(pump.BenchError):
        pump.divider_edges(t, fb, q4, VDD)


def test_divider_edges_fail_when_the_output_leads_the_last_stage():
    t, fb, q4 = divider_waves([0.8e-9, 5.8e-9])
    with pytest.raises(pump.BenchError):
        pump.divider_edges(t, fb, q4, VDD)


def test_divider_edges_keep_the_shape_of_each_edge_about_its_crossing():
    t, fb, q4 = divider_waves([1.2e-9, 6.2e-9])
    edges = pump.divider_edges(t, fb, q4, VDD)
    rise_t, rise_v = edges["rise"]
    fall_t, fall_v = edges["fall"]
    assert edges["high_time"] == pytest.approx(2.5e-9, abs=0.1e-12)
    assert np.interp(0.0, rise_t, rise_v) == pytest.approx(VDD / 2, abs=1e-3)
    assert np.interp(-15e-12, rise_t, rise_v) == pytest.approx(0.2 * VDD, abs=1e-3)
    assert np.interp(-15e-12, fall_t, fall_v) == pytest.approx(0.65 * VDD, abs=1e-3)
    assert rise_v[0] == pytest.approx(0.0) and rise_v[-1] == pytest.approx(VDD)


def test_feedback_edges_follow_the_lag_less_the_buffer_delay():
    lags = (-15e-12, 30e-12)
    t, fb, q4 = divider_waves([1.2e-9, 6.2e-9])
    divider = pump.divider_edges(t, fb, q4, VDD)
    text = pump.feedback_pwl(lags, divider)
    values = np.array(text[len("pwl("):-1].split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    t = np.arange(0, values[-1, 0], 0.1e-12)
    q4 = np.interp(t, values[:, 0], values[:, 1])
    ref_edges, cycle_lags = pump.lag_schedule(lags)
    rises = pump.measure.crossings(t, q4, VDD / 2, "rise")
    falls = pump.measure.crossings(t, q4, VDD / 2, "fall")
    assert rises == pytest.approx(ref_edges + pump.EDGE / 2 + cycle_lags - 0.2e-9, abs=0.1e-12)
    assert falls == pytest.approx(rises + 2.5e-9, abs=0.1e-12)
    assert pump.rise_times(t, q4, VDD) == pytest.approx(np.full(rises.size, 30e-12), abs=0.2e-12)
    assert pump.rise_times(t, VDD - q4, VDD) == pytest.approx(np.full(rises.size, 60e-12), abs=0.2e-12)


def test_next_sweep_takes_off_the_difference_between_driven_and_measured_lags():
    driven = [k * 15e-12 for k in (-2, -1, 0, 1, 2)]
    measured = [lag - 33e-12 for lag in driven]
    charges = [0.25e-15 / 1e-12 * (lag + 5e-12) for lag in measured]
    lags = pump.next_lags(measured, charges, driven)
    centre = len(lags) // 2
    assert lags[centre] == pytest.approx(28e-12, abs=0.01e-12)
    assert pump.next_lags(measured, charges)[centre] == pytest.approx(-5e-12, abs=0.01e-12)


def test_a_thinned_edge_stays_within_its_tolerance_and_keeps_its_ends():
    t = np.arange(0, 2e-9, 0.5e-12)
    v = VDD / (1 + np.exp(-(t - 1e-9) / 12e-12))
    offsets, values = pump.edge_shape(t, v, 1e-9)
    assert 5 < offsets.size < 80
    assert offsets[0] == pytest.approx(-pump.SHAPE_HALF) and offsets[-1] == pytest.approx(pump.SHAPE_HALF)
    dense = np.arange(-pump.SHAPE_HALF, pump.SHAPE_HALF, 1e-12)
    assert np.max(np.abs(np.interp(dense, offsets, values) - np.interp(1e-9 + dense, t, v))) <= pump.SHAPE_TOLERANCE + 1e-4


# LOCK POINTS FROM THE COMMAND LINE

@pytest.mark.parametrize("points", ["abc", "0.5,", "0.9", "0.2,0.5"])
def test_points_outside_the_window_or_garbled_stop_the_bench(points):
    bench = Path(pump.__file__)
    done = subprocess.run([sys.executable, str(bench), "--points", points], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2
    assert "--points" in done.stderr or "lock points" in done.stderr
