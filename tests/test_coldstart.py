import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import Filter, Loop, coldstart, read_timing, sequence, settling  # noqa: E402

CASE = ROOT / "tests" / "cases" / "coldstart_timing.svh"
FILTER = Filter(13.37e3, 21.64e-12, 0.463e-12, 2.17e3, 0.509e-12)  # fitted at tt with its loads
ICP = 256e-6
KVCO = 250e6


def garbled(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "timing.svh"
    path.write_text(text.replace(old, new))
    return path


# PATH TO THE LAST FALL OF HOLD

def test_path_of_a_known_timing_file():
    parts = sequence(read_timing(CASE))
    # each timer one cycle past its count: 4 trials of 11 + 64 + 8 cycles, the final 11 and the output
    # flop, then 3 retries and the return, 51 + 11 + 1 cycles each
    expected = {"bias": 0.41, "oscillator": 0.26, "search": 3.44, "retries": 1.89, "return": 0.63}
    assert list(parts) == list(expected)
    for part, microseconds in expected.items():
        assert parts[part] * 1e6 == pytest.approx(microseconds, abs=1e-9)
    assert sum(parts.values()) * 1e6 == pytest.approx(6.63, abs=1e-9)


def test_hold_falls_step_by_one_move():
    falls = coldstart.hold_falls(read_timing(CASE), 2)
    assert [round(t * 1e6, 6) for t in falls] == [4.11, 4.74, 5.37]
    with pytest.raises(ValueError):
        coldstart.hold_falls(read_timing(CASE), 5)


def test_no_retries_means_no_return(tmp_path):
    parts = sequence(read_timing(garbled(tmp_path, "RETRY_MAX = 3", "RETRY_MAX = 0")))
    assert parts["retries"] == 0 and parts["return"] == 0


def test_the_project_timing_file_reads():
    timing = read_timing()
    assert set(coldstart.NEEDED) <= set(timing)


# GARBLED TIMING FILES

@pytest.mark.parametrize("name", ["T_SETTLE", "RETRY_MAX", "WIN"])
def test_a_missing_constant_fails(tmp_path, name):
    lines = [line for line in CASE.read_text().splitlines() if f" {name} " not in line]
    path = tmp_path / "timing.svh"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=name):
        read_timing(path)


@pytest.mark.parametrize("old, new", [
    ("T_STEP    = 10;", "T_STEP    = ten;"),
    ("T_STEP    = 10;", "T_STEP    = 10"),
    ("T_STEP    = 10;", "T_STEP    = 2 * 5;"),
    ("// BAND SEARCH", "BAND SEARCH"),
    ("localparam int DEAD_DIFF = 3;", "localparam int T_STEP = 3;"),
    ("T_SETTLE  = 50;", "T_SETTLE  = -50;"),
    ("WIN       = 64;", "WIN       = 0;"),
])
def test_a_garbled_file_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        read_timing(garbled(tmp_path, old, new))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_timing(tmp_path / "absent.svh")


# SETTLING AFTER THE LAST FALL

def test_a_loop_at_its_lock_point_with_no_error_settles_at_once():
    assert settling(Loop(ICP, KVCO, FILTER), 0.6, 0.6, starts=(0.0,), cycles=250) == 0.0


def test_settling_follows_the_loop_gain():
    times = [settling(Loop(ICP * gain, KVCO, FILTER), 0.6, 0.6, starts=(0.05,), cycles=500)
             for gain in (1.0, 1.3, 0.7)]
    assert 0.2e-6 < times[0] < 1e-6
    assert times[1] < 0.9 * times[0]
    assert times[2] > 1.1 * times[0]


def test_a_run_too_short_to_settle_fails():
    # settled by cycle 50 at the latest with these counts, where the loop needs about 200
    with pytest.raises(ValueError, match="did not settle"):
        settling(Loop(ICP, KVCO, FILTER), 0.3, 0.6, starts=(0.375,), cycles=250)


def test_an_unstable_loop_fails():
    # R1 near zero leaves a loop with no margin, which rings on and never settles
    ringing = Filter(1.0, 21.64e-12, 0.463e-12, 2.17e3, 0.509e-12)
    with pytest.raises(ValueError, match="did not settle"):
        settling(Loop(ICP, KVCO, ringing), 0.55, 0.6, starts=(0.05,), cycles=400)


def test_the_worst_start_is_taken_in_either_order():
    loop = Loop(ICP, KVCO, FILTER)
    slow, fast = (settling(loop, 0.3, 0.6, starts=(share,), cycles=1000) for share in (0.875, 0.125))
    assert slow > fast
    for order in ((0.875, 0.125), (0.125, 0.875)):
        assert settling(loop, 0.3, 0.6, starts=order, cycles=1000) == slow
