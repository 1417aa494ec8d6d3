"""Edge, phase, cycle-count and power measurements on ngspice waveforms."""
import math

import numpy as np


class MeasureError(Exception):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge '{edge}'")
    t, v = _checked(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def phase_errors(ref_edges, fb_edges, period):
    """fb edge minus its reference edge, one value a reference edge; positive when fb lags.

    Each reference edge takes the feedback edge within half a period of it. A reference
    edge with none is an error, because a missing edge means the loop slipped or stopped."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to compare")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise MeasureError("an edge time is not finite")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError("period must be finite and positive")
    errors = []
    for t_ref in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - t_ref))]
        if abs(nearest - t_ref) >= period / 2:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {t_ref:.4e} s")
        errors.append(nearest - t_ref)
    return np.array(errors)


def worst_abs(values):
    """Largest magnitude of a list, returned with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def cycles_between(osc_edges, t_start, t_end):
    """Oscillator cycles between two instants, counted on interpolated crossings."""
    osc_edges = np.asarray(osc_edges, dtype=float)
    if not (np.all(np.isfinite(osc_edges)) and math.isfinite(t_start) and math.isfinite(t_end)):
        raise MeasureError("an edge or window time is not finite")
    if t_end <= t_start:
        raise MeasureError("the window must end after it starts")
    if osc_edges.size < 2 or osc_edges[0] > t_start or osc_edges[-1] < t_end:
        raise MeasureError("oscillator crossings do not span the window")
    if np.any(np.diff(osc_edges) <= 0):
        raise MeasureError("oscillator crossings are not in order")
    index = np.arange(osc_edges.size, dtype=float)
    return float(np.interp(t_end, osc_edges, index) - np.interp(t_start, osc_edges, index))


def average_power(t, v_supply, i_source, t_start, t_end):
    """Mean power delivered by a supply source over a window.

    i_source is ngspice's branch current of the source, which flows into its positive
    terminal, so a supply that delivers power has a negative branch current."""
    t, v_supply = _checked(t, v_supply)
    t, i_source = _checked(t, i_source)
    if not (t[0] <= t_start < t_end <= t[-1]):
        raise MeasureError("power window lies outside the waveform")
    grid = np.concatenate(([t_start], t[(t > t_start) & (t < t_end)], [t_end]))
    power = -np.interp(grid, t, v_supply) * np.interp(grid, t, i_source)
    return float(np.trapezoid(power, grid) / (t_end - t_start))


def correction(start_error, later_error):
    """How much smaller the error's magnitude became, so that an overshoot past zero counts against it."""
    if not (math.isfinite(start_error) and math.isfinite(later_error)):
        raise MeasureError("phase error is not finite")
    if start_error == 0:
        raise MeasureError("a starting error of zero leaves nothing to correct")
    return abs(start_error) - abs(later_error)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: its first column is time, then one value for each name."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    # wrdata repeats the scale before each vector
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {table.shape[1]} columns, expected {2 * len(names)}")
    time = table[:, 0]
    # a breakpoint can leave two samples at one instant: keep the later
    keep = np.append(np.diff(time) != 0, True)
    return time[keep], {name: table[keep, 2 * k + 1] for k, name in enumerate(names)}


def tone_amplitudes(t, x, frequency, harmonics=(1, 2), degree=2):
    """Peak amplitude of x at each harmonic of frequency, fitted by least squares beside a polynomial trend.

    The samples may be spaced unevenly, as edges are. They should span whole periods of frequency, so
    that the trend and the tones stay apart."""
    t, x = _checked(t, x)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError("tone frequency must be finite and positive")
    span = t[-1] - t[0]
    if span * frequency < 1 or t.size < 2 * (degree + 1 + 2 * len(harmonics)):
        raise MeasureError("too few samples or too short a span for the tones")
    u = 2 * (t - t[0]) / span - 1
    columns = [u ** k for k in range(degree + 1)]
    for n in harmonics:
        columns += [np.cos(2 * np.pi * n * frequency * t), np.sin(2 * np.pi * n * frequency * t)]
    solution = np.linalg.lstsq(np.column_stack(columns), x, rcond=None)[0]
    tones = solution[degree + 1:].reshape(-1, 2)
    return np.hypot(tones[:, 0], tones[:, 1])


def sideband_dbc(phase_amplitude):
    """One sideband of narrowband phase modulation of a given peak amplitude in radians, in dBc."""
    if not (math.isfinite(phase_amplitude) and phase_amplitude >= 0):
        raise MeasureError("phase amplitude must be finite and not negative")
    if phase_amplitude == 0:
        return -math.inf
    return 20 * math.log10(phase_amplitude / 2)


# A response counts as crossing zero only where it goes on past zero by more than this share of its starting
# error. Each final offset is a mean of a few cycles, known to a few tenths of a picosecond, so a response
# that settles onto it from one side grazes it by as much without any overshoot.
ZERO_RESOLUTION = 0.01


def _zero_crossing(values, resolution=0.0):
    """First index, interpolated, where values leave the sign of their first entry and then go on past zero by
    more than resolution; None if they never do. The crossing is the last one before that point, so that an
    earlier graze within the resolution does not stand for it."""
    values = np.asarray(values, dtype=float)
    past = math.copysign(1.0, values[0]) * values
    beyond = np.nonzero(past[1:] < -resolution if resolution > 0 else past[1:] <= 0)[0] + 1
    if beyond.size == 0:
        return None
    k = int(beyond[0])
    while k > 1 and past[k - 1] <= 0:
        k -= 1
    return k - 1 + values[k - 1] / (values[k - 1] - values[k])


def response_gap(reference, reference_offset, other, other_offset, stretch):
    """Largest relative gap in timing and peaking between two step responses sampled at reference edges.

    reference holds at least stretch + 1 samples from the step on, other at least 2.5 times as many, so
    that it can be stretched in time. Each has its own final offset removed. The timing gaps are the time
    scale that best maps other onto reference over the stretch and, when reference crosses zero there by more
    than ZERO_RESOLUTION of its start, the first zero crossing as a fraction of the reference's own. The peaking gaps are the largest excursions
    past the start and past zero, and the mean distance between the two responses as they are, each as a
    fraction of the reference's starting error. The last one acts on a response that never crosses zero.
    """
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    values = [reference_offset, other_offset]
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other)) and np.all(np.isfinite(values))):
        raise MeasureError("a step response holds a value that is not finite")
    if stretch < 4 or reference.size < stretch + 1 or other.size < 2.5 * stretch + 1:
        raise MeasureError("step responses too short for the stretch")
    ref = reference[:stretch + 1] - reference_offset
    long = other - other_offset
    if ref[0] == 0 or math.copysign(1.0, ref[0]) != math.copysign(1.0, long[0]):
        raise MeasureError("the two responses do not start on the same side")
    start = abs(ref[0])

    index = np.arange(stretch + 1, dtype=float)
    grid = np.arange(long.size, dtype=float)
    scales = np.linspace(0.4, 2.5, 2101)
    costs = [np.sum((ref - np.interp(s * index, grid, long)) ** 2) for s in scales]
    best = int(np.argmin(costs))
    if best in (0, scales.size - 1):
        raise MeasureError("no time scale within 0.4 to 2.5 maps one response onto the other")
    scale = float(scales[best])

    zero_ref = _zero_crossing(ref, ZERO_RESOLUTION * start)
    zero_other = _zero_crossing(long, ZERO_RESOLUTION * start)
    if zero_ref is None:
        zero_gap = 0.0
    elif zero_other is None:
        zero_gap = math.inf
    else:
        zero_gap = abs(zero_other - zero_ref) / zero_ref

    sign = math.copysign(1.0, ref[0])
    short = long[:stretch + 1]
    rise_ref, rise_other = max(0.0, np.max(sign * ref) - start), max(0.0, np.max(sign * short) - start)
    over_ref, over_other = max(0.0, np.max(-sign * ref)), max(0.0, np.max(-sign * short))
    gaps = {"timing": abs(scale - 1.0), "zero": zero_gap,
            "rise": abs(rise_other - rise_ref) / start, "overshoot": abs(over_other - over_ref) / start,
            "area": float(np.mean(np.abs(short - ref))) / start}
    return {"error": max(gaps.values()), "scale": scale, "gaps": gaps,
            "zero_ref": math.nan if zero_ref is None else zero_ref,
            "zero_other": math.nan if zero_other is None else zero_other,
            "overshoot_ref": over_ref * sign, "overshoot_other": over_other * sign}


def charge(t, i, t_start, t_end):
    """Charge of a current over a window, trapezoidal on the samples, with the window's ends interpolated."""
    t, i = _checked(t, i)
    if not (math.isfinite(t_start) and math.isfinite(t_end)) or t_end <= t_start:
        raise MeasureError("the charge window must end after it starts")
    if not (t[0] <= t_start and t_end <= t[-1]):
        raise MeasureError("charge window lies outside the waveform")
    grid = np.concatenate(([t_start], t[(t > t_start) & (t < t_end)], [t_end]))
    return float(np.trapezoid(np.interp(grid, t, i), grid))


def balance_zero(lags, charges):
    """Lag at which the net charge per cycle crosses zero, interpolated between the two lags either side.

    The lags must rise, and the charge must change sign exactly once over them, so that a set without a
    crossing, or one that turns back through zero, fails. The slope of the pair is returned as well."""
    lags = np.asarray(lags, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if lags.ndim != 1 or lags.shape != charges.shape or lags.size < 2:
        raise MeasureError("balance needs at least two lags, each with one charge")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
        raise MeasureError("a lag or a charge is not finite")
    if np.any(np.diff(lags) <= 0):
        raise MeasureError("lags must rise")
    positive = charges >= 0
    changes = np.nonzero(positive[:-1] != positive[1:])[0]
    if changes.size == 0:
        raise MeasureError(f"the charge does not cross zero between {lags[0] * 1e12:.1f} and "
                           f"{lags[-1] * 1e12:.1f} ps")
    if changes.size > 1:
        raise MeasureError(f"the charge crosses zero {changes.size} times")
    k = int(changes[0])
    slope = (charges[k + 1] - charges[k]) / (lags[k + 1] - lags[k])
    return float(lags[k] - charges[k] / slope), float(slope)
