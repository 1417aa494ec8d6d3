import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import Filter, Loop  # noqa: E402

STRETCH = 30
LIMIT = 0.20                    # model_agreement row, as a fraction
FILTER = Filter(13.65e3, 27.1e-12, 0.233e-12, 2.38e3, 0.278e-12)  # fitted at tt with its loads
ICP = 299e-6
KVCO = 250e6
# The bench's own starts. A start whose frequency error shrinks the phase error (fb late with vtune high)
# moves the response's time scale only 18% for 30% more gain, so the bench never uses one.
STARTS = sorted(set(loop.START.values()))


def response(gain, e0, dv0, cycles):
    _, errors, _ = Loop(ICP * gain, KVCO, FILTER).step(e0, dv0, cycles, vlock=0.6)
    return errors


def transistor_like(e0, dv0, offset=5e-12):
    """Reference response with a static offset and a ripple of 1 ps, as a transistor run shows them."""
    ripple = 1e-12 * np.cos(np.pi * np.arange(STRETCH + 1))
    return response(1.0, e0, dv0, STRETCH + 1) + offset + ripple


# AGREEMENT WITH THE MODEL

@pytest.mark.parametrize("e0, dv0", STARTS)
def test_the_right_model_agrees(e0, dv0):
    gap = measure.response_gap(transistor_like(e0, dv0), 5e-12, response(1.0, e0, dv0, 3 * STRETCH + 1), 0.0,
                               STRETCH)
    assert gap["error"] < 0.05
    assert gap["scale"] == pytest.approx(1.0, abs=0.02)


def test_the_starts_take_both_signs():
    assert {math.copysign(1, e0) for e0, _ in STARTS} == {-1, 1}
    assert {math.copysign(1, dv0) for _, dv0 in STARTS} == {-1, 1}
    assert all(abs(e0) >= loop.MIN_START[0] and abs(dv0) >= loop.MIN_START[1] for e0, dv0 in STARTS)


@pytest.mark.parametrize("e0, dv0", STARTS)
@pytest.mark.parametrize("gain", [1.3, 0.7])
def test_a_loop_gain_thirty_percent_off_fails(gain, e0, dv0):
    gap = measure.response_gap(transistor_like(e0, dv0), 5e-12, response(gain, e0, dv0, 3 * STRETCH + 1), 0.0,
                               STRETCH)
    assert gap["error"] > LIMIT


def test_a_faster_model_has_a_time_scale_below_one():
    e0, dv0 = STARTS[0]
    faster = measure.response_gap(transistor_like(e0, dv0), 5e-12, response(1.3, e0, dv0, 3 * STRETCH + 1), 0.0,
                                  STRETCH)
    slower = measure.response_gap(transistor_like(e0, dv0), 5e-12, response(0.7, e0, dv0, 3 * STRETCH + 1), 0.0,
                                  STRETCH)
    assert faster["scale"] < 0.9 < 1.1 < slower["scale"]


def test_an_offset_left_in_counts_against_the_model():
    e0, dv0 = STARTS[-1]
    kept = measure.response_gap(transistor_like(e0, dv0, 40e-12), 0.0, response(1.0, e0, dv0, 3 * STRETCH + 1),
                                0.0, STRETCH)
    removed = measure.response_gap(transistor_like(e0, dv0, 40e-12), 40e-12,
                                   response(1.0, e0, dv0, 3 * STRETCH + 1), 0.0, STRETCH)
    assert removed["error"] < 0.05 < kept["error"]


# THE LARGER GAP IS TAKEN

def ringing(scale=1.0, overshoot=1.0, cycles=3 * STRETCH + 1):
    k = np.arange(cycles) / scale
    wave = 400e-12 * np.exp(-k / 12) * np.cos(2 * np.pi * k / 40)
    return np.where(wave < 0, overshoot * wave, wave)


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


# GARBLED INPUTS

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
