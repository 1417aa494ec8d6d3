import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import Filter, Loop, fit_measured, integrate_loglog, reference_spectrum, steered_density  # noqa: E402
from model import design  # noqa: E402
from model.netlist import cmim_capacitance, read_filter, rppd_resistance  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


def nominal_filter():
    return Filter(18e3, 12e-12, 0.3e-12, 8.8e3, 0.2e-12)


def second_order_loop(r1=10e3, c1=10e-12):
    # C2 and C3 at 1e-21 F and R3 at 1 mohm leave Z = R1 + 1/(s·C1) far beyond the bandwidth
    return Loop(300e-6, 200e6, Filter(r1, c1, 1e-21, 1e-3, 1e-21), lag=0)


def continuous_error(loop, e0, cycles):
    """Linear continuous-time loop, sampled once a period: average pump current Icp·f_ref·e into the filter."""
    a, b = loop.filt.state_space()
    system = np.zeros((4, 4))
    system[:3, :3] = a
    system[:3, 3] = b * loop.icp * loop.f_ref
    system[3, 2] = -loop.kvco / (loop.n * loop.f_ref)
    period = expm(system / loop.f_ref)
    state = np.array([0.0, 0.0, 0.0, e0])
    errors = []
    for _ in range(cycles):
        errors.append(state[3])
        state = period @ state
    return np.array(errors)


# SECOND-ORDER LOOP

@pytest.mark.parametrize("r1, c1", [(10e3, 10e-12), (25e3, 4e-12)])
def test_second_order_crossover_and_margin(r1, c1):
    loop = second_order_loop(r1, c1)
    k = loop.icp * loop.kvco / loop.n
    omega = math.sqrt((k * k * r1 * r1 + math.sqrt(k ** 4 * r1 ** 4 + 4 * k * k / c1 ** 2)) / 2)
    bandwidth, margin = loop.crossover()
    assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=1e-5)
    assert margin == pytest.approx(math.degrees(math.atan(omega * r1 * c1)), abs=0.01)


@pytest.mark.parametrize("r1, c1", [(10e3, 10e-12), (25e3, 4e-12)])
def test_second_order_closed_loop_natural_frequency_and_damping(r1, c1):
    loop = second_order_loop(r1, c1)
    k = loop.icp * loop.kvco / loop.n
    natural = math.sqrt(k / c1)
    damping = r1 * c1 * natural / 2
    f = np.logspace(4, 8, 200)
    s = 2j * np.pi * f
    expected = loop.n * (2 * damping * natural * s + natural ** 2) / (s * s + 2 * damping * natural * s + natural ** 2)
    assert np.max(np.abs(loop.closed_loop(f) / expected - 1)) < 1e-5
    assert loop.closed_loop(np.array([1.0]))[0] == pytest.approx(loop.n, rel=1e-6)


def test_crossover_follows_loop_gain():
    low = Loop(300e-6, 150e6, nominal_filter()).crossover()[0]
    high = Loop(300e-6, 300e6, nominal_filter()).crossover()[0]
    assert 1.5 < high / low < 2.0


# SAMPLING LAG

def test_half_period_lag_costs_180_f_t_degrees():
    filt = nominal_filter()
    lagged = Loop(300e-6, 190e6, filt)
    plain = Loop(300e-6, 190e6, filt, lag=0)
    f = np.array([1e6, 5e6, 20e6])
    period = 5e-9
    assert lagged.lag == pytest.approx(period / 2)
    ratio = lagged.open_loop(f) / plain.open_loop(f)
    assert np.abs(ratio) == pytest.approx(np.ones(3))
    assert np.degrees(np.angle(ratio)) == pytest.approx(-180 * f * period)
    assert lagged.open_loop_phase(f) - plain.open_loop_phase(f) == pytest.approx(-180 * f * period)
    bandwidth, margin = lagged.crossover()
    assert plain.crossover()[1] - margin == pytest.approx(180 * bandwidth * period, abs=0.01)


def test_unwrapped_phase_agrees_with_the_complex_gain():
    loop = Loop(300e-6, 190e6, nominal_filter(), lag=0)
    f = np.logspace(3, 9, 50)
    wrapped = np.degrees(np.angle(loop.open_loop(f)))
    assert np.allclose(np.mod(loop.open_loop_phase(f) - wrapped + 180, 360) - 180, 0, atol=1e-9)


# NOISE AND JITTER

def quiet_loop(icp=1e-15):
    # a pump current of 1 fA leaves G below 1e-6 from 10 kHz up
    return Loop(icp, 190e6, nominal_filter())


def test_flat_spectrum_jitter_against_closed_form():
    level = -120.0
    f_lo, f_hi = 10e3, 100e6
    expected = math.sqrt(2 * 10 ** (level / 10) * (f_hi - f_lo)) / (2 * math.pi * 6.4e9)
    sources = {"oscillator": level, "reference": False, "filter": False}
    loop = quiet_loop()
    assert loop.jitter(sources) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(0.3517e-12, rel=1e-3)


def test_divide_by_two_keeps_jitter_in_seconds():
    sources = {"oscillator": -115.0, "reference": False, "filter": False}
    loop = quiet_loop()
    at_vco = loop.jitter(sources, divide=1)
    assert loop.jitter(sources, divide=2) == pytest.approx(at_vco, rel=1e-12)
    assert loop.jitter(sources, f_hi=50.005e6) == pytest.approx(at_vco / math.sqrt(2), rel=1e-3)


def test_loglog_integral_of_a_power_law_is_exact():
    f = np.logspace(3, 7, 5)
    assert integrate_loglog(f, 1e-6 * (1e3 / f) ** 2) == pytest.approx(1e-6 * 1e3 * (1 - 1e-4), rel=1e-12)
    assert integrate_loglog(f, 1e3 / f) == pytest.approx(1e3 * math.log(1e4), rel=1e-12)
    with pytest.raises(ValueError):
        integrate_loglog(f[::-1], 1e3 / f[::-1])


def test_reference_in_band_gains_20_log_n():
    loop = Loop(300e-6, 190e6, nominal_filter())
    f = np.array([1e3, 10e3])
    parts = loop.noise(f, {"divider_pfd": -150.0, "filter": False})
    assert parts["divider_pfd"] == pytest.approx(-150 + 20 * math.log10(32), abs=0.01)
    assert parts["reference"] == pytest.approx(reference_spectrum(f) + 20 * math.log10(32), abs=0.01)
    assert reference_spectrum(np.array([100e3, 1e9])) == pytest.approx([-150.0, -160.0], abs=0.01)


def test_pump_in_band_level():
    icp, current = 300e-6, 1e-22
    loop = Loop(icp, 190e6, nominal_filter())
    f = np.array([1e3])
    parts = loop.noise(f, {"pump": current, "reference": False, "filter": False})
    duty = 300e-12 / 5e-9
    expected = 10 * math.log10(duty * current * (2 * math.pi / icp * 32) ** 2 / 2)
    assert parts["pump"][0] == pytest.approx(expected, abs=0.01)
    half = loop.noise(f, {"pump": current, "pump_duty": duty / 2, "reference": False, "filter": False})
    assert half["pump"][0] == pytest.approx(expected - 3.0103, abs=0.01)


# PUMP NOISE SPLIT

FLOOR = 1e-22           # A²/Hz, white
CORNER = 1e6            # 1/f corner of the synthetic density


def flicker_density(f):
    return FLOOR * (1 + CORNER / np.asarray(f, dtype=float))


def pump_only(spec, **more):
    return {"pump": spec, "pump_floor": FLOOR, "reference": False, "filter": False, **more}


def test_steered_density_takes_the_floor_by_duty_and_the_excess_by_its_square():
    f = np.array([10e3, 100e6])
    duty = 0.06
    out = steered_density(flicker_density(f), FLOOR, duty)
    assert out == pytest.approx(duty * FLOOR + duty ** 2 * FLOOR * CORNER / f, rel=1e-12)
    # at 10 kHz the excess is 100 floors and passes at 0.36 of one, at 100 MHz it is 0.01
    assert out[0] == pytest.approx(0.42 * FLOOR, rel=1e-12)
    assert out[1] == pytest.approx((0.06 + 0.000036) * FLOOR, rel=1e-12)


def test_steering_rule_against_a_chopped_random_sequence():
    # a seeded sequence, 50 samples a reference period, steered to the output for 3 of them
    rng = np.random.default_rng(3)
    period, on, n = 50, 3, 2 ** 21
    duty = on / period
    window = (np.arange(n) % period) < on
    white = rng.standard_normal(n)
    b, a = signal.butter(1, 2 / (period * 100))
    slow = signal.lfilter(b, a, rng.standard_normal(n))

    f, white_in = signal.welch(white, nperseg=2 ** 12)
    _, white_out = signal.welch(white * window, nperseg=2 ** 12)
    below_half = (f > 0) & (f < 0.5 / period)
    white_ratio = white_out[below_half].mean() / white_in[below_half].mean()

    f, slow_in = signal.welch(slow, nperseg=2 ** 17)
    _, slow_out = signal.welch(slow * window, nperseg=2 ** 17)
    slow_band = (f > 0) & (f < 0.01 / period)
    slow_ratio = slow_out[slow_band].mean() / slow_in[slow_band].mean()

    # the model's share of a floor, and of an excess above it
    floor, excess = 1e-22, 1e-19
    assert white_ratio == pytest.approx(steered_density(floor, floor, duty) / floor, rel=0.05)
    passed = steered_density(floor + excess, floor, duty) - duty * floor
    assert slow_ratio == pytest.approx(passed / excess, rel=0.05)


@pytest.mark.parametrize("spec", ["callable", "table"])
def test_pump_noise_at_two_offsets_follows_the_split(spec):
    icp = 300e-6
    loop = Loop(icp, 190e6, nominal_filter())
    duty = loop.t_reset * loop.f_ref
    assert duty == pytest.approx(0.06)
    table_f = np.logspace(4, 8, 81)
    source = flicker_density if spec == "callable" else (table_f, flicker_density(table_f))
    f = np.array([10e3, 100e6])
    level = loop.noise(f, pump_only(source))["pump"]
    transfer = np.abs(loop.pump_transfer(f)) ** 2 / 2

    def expected(floor_scale=1.0, excess_scale=1.0, excess_power=2):
        current = floor_scale * duty * FLOOR + excess_scale * duty ** excess_power * FLOOR * CORNER / f
        return 10 * np.log10(current * transfer)

    assert level == pytest.approx(expected(), abs=0.01)
    # a factor of 2 in either part, or the excess taken by the duty, misses by more than 1 dB at one offset
    for wrong in (expected(floor_scale=2), expected(floor_scale=0.5), expected(excess_scale=2),
                  expected(excess_scale=0.5), expected(excess_power=1)):
        assert np.max(np.abs(level - wrong)) > 1.0


def test_flat_pump_density_is_all_floor():
    loop = Loop(300e-6, 190e6, nominal_filter())
    f = np.array([10e3, 1e6])
    flat = loop.noise(f, {"pump": FLOOR, "reference": False, "filter": False})["pump"]
    assert flat == pytest.approx(loop.noise(f, pump_only(FLOOR))["pump"], abs=1e-9)


@pytest.mark.parametrize("sources", [
    {"pump": flicker_density},
    {"pump": flicker_density, "pump_floor": 2 * FLOOR},
    {"pump": flicker_density, "pump_floor": -FLOOR},
    {"pump": flicker_density, "pump_floor": float("nan")},
    {"pump": (np.array([1e4, 1e8]), np.array([1e-20]))},
    {"pump": (np.array([1e4, 1e8]), np.array([1e-20, float("nan")])), "pump_floor": FLOOR},
    {"pump": (np.array([1e8, 1e4]), np.array([1e-22, 1e-20])), "pump_floor": FLOOR},
    {"pump_floor": FLOOR},
])
def test_garbled_pump_split_fails(sources):
    with pytest.raises(ValueError):
        Loop(300e-6, 190e6, nominal_filter()).noise(np.array([1e4, 1e6, 1e8]), {"reference": False, **sources})


def test_in_band_takes_the_highest_level_below_the_bandwidth():
    loop = Loop(300e-6, 190e6, nominal_filter())
    bandwidth, _ = loop.crossover()
    sources = pump_only(flicker_density, divider_pfd=-150.0)
    highest = loop.in_band(sources)
    f = np.logspace(4, np.log10(bandwidth), 4001)
    parts = loop.noise(f, sources)
    for name in ("pump", "divider_pfd", "total"):
        assert highest[name] == pytest.approx(parts[name].max(), abs=0.02)
    # the flicker puts the pump's highest point at the bottom of the band, 10 kHz
    assert highest["pump"] == pytest.approx(parts["pump"][0], abs=1e-9)
    with pytest.raises(ValueError):
        loop.in_band(sources, f_lo=2 * bandwidth)


def test_oscillator_is_suppressed_in_band_and_passed_far_out():
    loop = Loop(300e-6, 190e6, nominal_filter())
    spectrum = (np.array([1e3, 1e9]), np.array([-60.0, -180.0]))
    parts = loop.noise(np.array([1e3, 1e6, 1e9]), {"oscillator": spectrum, "bias": spectrum, "filter": False,
                                                   "reference": False})
    assert parts["oscillator"][1] < -100.0 - 3.0
    assert parts["oscillator"][2] == pytest.approx(-180.0, abs=0.01)
    assert parts["bias"] == pytest.approx(parts["oscillator"])
    assert parts["total"] == pytest.approx(parts["oscillator"] + 3.0103, abs=1e-3)


def test_filter_resistor_noise_at_low_offset():
    filt = nominal_filter()
    loop = quiet_loop(1e-18)
    temp = 378.15
    f = np.array([100.0])
    parts = loop.filter_noise(f, temp)
    total = filt.c1 + filt.c2 + filt.c3
    for name, resistance, divider in (("r1", filt.r1, filt.c1 / total), ("r3", filt.r3, (filt.c1 + filt.c2) / total)):
        density = 4 * BOLTZMANN * temp * resistance * divider ** 2 * (190e6 / f[0]) ** 2
        assert parts[name][0] == pytest.approx(10 * math.log10(density / 2), abs=0.01)
    both = loop.noise(f, {"reference": False, "temp_k": temp})["filter"][0]
    assert both == pytest.approx(10 * math.log10(10 ** (parts["r1"][0] / 10) + 10 ** (parts["r3"][0] / 10)))


@pytest.mark.parametrize("sources", [
    {"oscillatr": -100.0},
    {"oscillator": (np.array([1e3, 1e6]), np.array([-80.0]))},
    {"oscillator": (np.array([1e6, 1e3]), np.array([-80.0, -110.0]))},
    {"oscillator": "-100"},
    {"oscillator": float("nan")},
    {"pump": -1e-22},
    {"pump": 1e-22, "pump_duty": 1.5},
    {"pump_duty": 0.1},
    {"filter": "yes"},
    {"temp_k": 0.0},
    {"reference": False, "filter": False},
    None,
])
def test_garbled_noise_sources_fail(sources):
    with pytest.raises(ValueError):
        Loop(300e-6, 190e6, nominal_filter()).noise(np.array([1e6]), sources)


# STEP RESPONSE

def test_small_step_matches_the_continuous_loop():
    # R and C scaled for 1.2 MHz, where sampling moves the response by about 1%
    filt = Filter(18e3 / 4, 12e-12 * 16, 0.3e-12 * 16, 8.8e3 / 4, 0.2e-12 * 16)
    loop = Loop(300e-6, 190e6, filt)
    e0 = 5e-12
    errors = loop.step(e0, 0.0, 600)[1]
    reference = continuous_error(loop, e0, 600)
    assert np.max(np.abs(errors - reference)) < 0.03 * e0
    doubled = Loop(600e-6, 190e6, filt).step(e0, 0.0, 600)[1]
    assert np.max(np.abs(doubled - reference)) > 0.2 * e0


def test_late_feedback_moves_towards_zero():
    loop = Loop(300e-6, 190e6, nominal_filter())
    for e0 in (20e-12, -20e-12):
        _, errors, vtune = loop.step(e0, 0.0, 4, vlock=0.6)
        assert abs(errors[1]) < abs(errors[0])
        assert math.copysign(1, errors[1]) == math.copysign(1, e0)
        assert math.copysign(1, vtune[1] - 0.6) == math.copysign(1, e0)


def test_high_vtune_makes_the_feedback_early():
    loop = Loop(300e-6, 190e6, nominal_filter())
    _, early, vtune = loop.step(0.0, 0.03, 3, vlock=0.6)
    assert early[0] == 0.0
    assert early[1] < 0 and early[2] < early[1]
    assert vtune[0] == pytest.approx(0.63)
    late = loop.step(0.0, -0.03, 3, vlock=0.6)[1]
    assert late[1] == pytest.approx(-early[1], rel=1e-6)


def test_feedback_period_follows_kvco():
    loop = Loop(300e-6, 190e6, nominal_filter())
    errors = loop.step(0.0, 0.01, 2)[1]
    f_vco = 6.4e9 + 190e6 * 0.01
    # The DN pulse of the first cycle lowers vtune only within the pulse, too little to matter here.
    assert errors[1] == pytest.approx(32 / f_vco - 5e-9, rel=1e-3)


@pytest.mark.parametrize("up, dn, sign", [(0.98, 1.0, 1), (1.0, 0.98, -1)])
def test_pump_mismatch_gives_its_static_offset(up, dn, sign):
    loop = Loop(300e-6, 190e6, nominal_filter())
    errors = loop.step(0.0, 0.0, 1500, icp_up=up * 300e-6, icp_dn=dn * 300e-6)[1]
    expected = sign * 300e-12 * 0.02 / 0.98
    assert errors[-10:] == pytest.approx(np.full(10, expected), rel=1e-3)


def test_large_step_settles():
    loop = Loop(300e-6, 190e6, nominal_filter())
    times, errors, vtune = loop.step(0.3e-9, 0.03, 400, vlock=0.6)
    assert times[:3] == pytest.approx([0.0, 5e-9, 10e-9])
    assert errors[0] == pytest.approx(0.3e-9, abs=1e-17)
    assert abs(errors[-1]) < 0.01e-12
    assert vtune[-1] == pytest.approx(0.6, abs=1e-6)


def test_stopped_oscillator_fails():
    with pytest.raises(ValueError):
        Loop(300e-6, 190e6, nominal_filter()).step(0.0, -40.0, 10, icp_up=1e-15)


@pytest.mark.parametrize("arguments", [
    (None, 0.0, 10), (float("nan"), 0.0, 10), (0.0, "0", 10), (0.0, 0.0, 0), (0.0, 0.0, 2.5), (5e-9, 0.0, 10),
])
def test_garbled_step_fails(arguments):
    with pytest.raises(ValueError):
        Loop(300e-6, 190e6, nominal_filter()).step(*arguments)


# FILTER FIT

def test_fit_recovers_all_five_values_with_the_input_impedance():
    truth = nominal_filter()
    f = np.logspace(3, 10, 141)
    fitted = Filter.fit(f, truth.transimpedance(f), truth.input_impedance(f))
    assert fitted.values == pytest.approx(truth.values, rel=1e-4)
    assert fitted.fit_error < 1e-4


def test_fit_of_transimpedance_alone_keeps_the_loop():
    truth = nominal_filter()
    f = np.logspace(3, 10, 141)
    z = truth.transimpedance(f)
    fitted = Filter.fit(f, z)
    assert np.allclose(fitted.transimpedance(f), z, rtol=1e-6)
    near = Filter.fit(f, z, guess=truth.scaled(1.05, 0.95))
    assert near.values == pytest.approx(truth.values, rel=0.02)


def test_fit_tolerates_small_noise():
    truth = nominal_filter()
    f = np.logspace(3, 10, 141)
    wobble = 1 + 0.005 * np.random.default_rng(7).standard_normal(f.size)
    fitted = Filter.fit(f, truth.transimpedance(f) * wobble, truth.input_impedance(f))
    assert fitted.values == pytest.approx(truth.values, rel=0.02)


def lossy_vtune_network(f, r3):
    """R1, C1 and C2 at the pump node, R3 to vtune, and at vtune 0.1 pF with 0.39 pF behind 3 kohm.

    The series resistance stands for the varactors' channels and tap resistors, which the five values
    do not hold."""
    s = 2j * np.pi * f
    z_vtune = 1 / (s * 0.1e-12 + 1 / (3e3 + 1 / (s * 0.39e-12)))
    z_in = 1 / (s * 0.5e-12 + 1 / (16.6e3 + 1 / (s * 23.8e-12)) + 1 / (r3 + z_vtune))
    return z_in * z_vtune / (r3 + z_vtune), z_in


def test_measured_fit_holds_lossy_loads_behind_a_small_r3():
    f = np.logspace(4, np.log10(3e8), 131)
    fitted = fit_measured(f, *lossy_vtune_network(f, 2e3))
    assert fitted.fit_error < 0.012
    assert fitted.r1 == pytest.approx(16.6e3, rel=0.01)
    assert fitted.c1 == pytest.approx(23.8e-12, rel=0.01)
    assert fitted.c2 + fitted.c3 == pytest.approx(0.99e-12, rel=0.1)


def test_measured_fit_refuses_the_r3_pole_inside_its_band():
    # 11 kohm puts the R3-C3 pole near 30 MHz, below the table's 50 MHz top, where the loads' loss shows
    f = np.logspace(4, np.log10(3e8), 131)
    with pytest.raises(ValueError, match="rms"):
        fit_measured(f, *lossy_vtune_network(f, 11e3))


@pytest.mark.parametrize("garble", ["reverse", "nan", "short", "text", "phase", "zero"])
def test_fit_fails_on_a_garbled_table(garble):
    truth = nominal_filter()
    f = np.logspace(3, 10, 141)
    z = truth.transimpedance(f)
    if garble == "reverse":
        z = z[::-1]
    elif garble == "nan":
        z[40] = np.nan
    elif garble == "short":
        z = z[:-1]
    elif garble == "text":
        z = ["1+1j"] * f.size
    elif garble == "phase":
        z = z * np.exp(1j * 0.3 * np.sin(np.log(f)))
    elif garble == "zero":
        z[3] = 0
    with pytest.raises(ValueError):
        Filter.fit(f, z)


# PARAMETERS

BAD = [None, float("nan"), float("inf"), -1.0, 0.0, "1k", True]


@pytest.mark.parametrize("bad", BAD)
@pytest.mark.parametrize("index", range(5))
def test_filter_refuses_a_bad_value(index, bad):
    values = [18e3, 12e-12, 0.3e-12, 8.8e3, 0.2e-12]
    values[index] = bad
    with pytest.raises(ValueError):
        Filter(*values)


@pytest.mark.parametrize("bad", BAD)
@pytest.mark.parametrize("name", ["icp", "kvco", "n", "f_ref"])
def test_loop_refuses_a_bad_value(name, bad):
    arguments = {"icp": 300e-6, "kvco": 190e6, "filt": nominal_filter(), "n": 32, "f_ref": 200e6}
    arguments[name] = bad
    with pytest.raises(ValueError):
        Loop(**arguments)


@pytest.mark.parametrize("bad", [None, "lpf", (18e3, 12e-12, 0.3e-12, 8.8e3, 0.2e-12)])
def test_loop_needs_a_filter(bad):
    with pytest.raises(ValueError):
        Loop(300e-6, 190e6, bad)


@pytest.mark.parametrize("bad", [[], [1e6, -1.0], [1e6, float("nan")], "1meg"])
def test_bad_frequencies_fail(bad):
    with pytest.raises(ValueError):
        Loop(300e-6, 190e6, nominal_filter()).open_loop(bad)


# NETLIST AND DESIGN SCRIPT

def test_kit_values_match_ngspice():
    # ngspice with the kit's models at tt: 17797.28, 17631.65 and 18070.29 ohm, 3.004287 pF
    assert rppd_resistance(1e-6, 69e-6) == pytest.approx(17797.28, abs=0.05)
    assert rppd_resistance(1e-6, 69e-6, temp_c=-40) == pytest.approx(17631.65, abs=0.05)
    assert rppd_resistance(1e-6, 69e-6, temp_c=105) == pytest.approx(18070.29, abs=0.05)
    assert cmim_capacitance(44.7e-6, 44.7e-6) == pytest.approx(3.004287e-12, rel=1e-6)


def test_netlist_reader_counts_chains_and_loads():
    filt, parts = read_filter(CASES / "model_lpf.sp", pump_load=100e-15, vtune_load=50e-15)
    assert parts["r1"] == ["Xr1a", "Xr1b"]
    assert parts["ignored"] == ["XMh"]
    assert filt.r1 == pytest.approx(17867.27, abs=0.05)
    assert filt.r3 == pytest.approx(2619.49, abs=0.05)
    assert filt.c1 == pytest.approx(6.019715e-12, rel=1e-5)
    assert filt.c2 == pytest.approx(168.7343e-15 + 100e-15, rel=1e-5)
    assert filt.c3 == pytest.approx(104.7289e-15 + 50e-15, rel=1e-5)


def test_netlist_reader_refuses_a_bridge(tmp_path):
    with pytest.raises(ValueError):
        read_filter(CASES / "model_lpf_bridge.sp")
    with pytest.raises(ValueError):
        read_filter(CASES / "model_lpf.sp", name="cp")
    missing = tmp_path / "lpf.sp"
    missing.write_text(".subckt lpf vdd vss in vtune\nXr3 in vtune vss rppd w=1u l=10u\n.ends lpf\n")
    with pytest.raises(ValueError):
        read_filter(missing)


def test_netlist_reader_takes_a_closed_transmission_gate_as_one_resistor():
    filt, parts = read_filter(CASES / "model_lpf_switch.sp", closed={"XMsn": 800.0, "XMsp": 800.0})
    assert filt.r3 == pytest.approx(2619.49 + 400.0, abs=0.05)
    assert filt.r1 == pytest.approx(17797.28, abs=0.05)
    assert parts["r3"] == ["XMsn|XMsp", "Xr3"]


def test_netlist_reader_refuses_an_open_or_missing_switch():
    with pytest.raises(ValueError):
        read_filter(CASES / "model_lpf_switch.sp")
    with pytest.raises(ValueError):
        read_filter(CASES / "model_lpf_switch.sp", closed={"XMsn": 800.0, "XMnone": 800.0})


def test_design_script_reads_the_filter_cell_as_built(capsys):
    rows = design.main(["--pump-cap", "100f", "--varactor-cap", "300f", "--monitor-cap", "50f"])
    assert len(rows) == 9
    assert "R3" in capsys.readouterr().out


def test_design_script_prints_nominal_and_eight_corners(capsys):
    rows = design.main(["--lpf", str(CASES / "model_lpf.sp"), "--switches", "", "--pump-cap", "100f",
                        "--varactor-cap", "30f", "--monitor-cap", "20f"])
    filt, _ = read_filter(CASES / "model_lpf.sp", 100e-15, 50e-15)
    assert rows[0][3:] == pytest.approx(Loop(300e-6, 250e6, filt).crossover())
    assert len(rows) == 9 and len({row[:3] for row in rows[1:]}) == 8
    low = [row[3] for row in rows[1:] if row[0] < 1]
    high = [row[3] for row in rows[1:] if row[0] > 1]
    assert max(low) < rows[0][3] < min(high)
    assert "model: bandwidth" in capsys.readouterr().out
