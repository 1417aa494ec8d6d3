import re
from pathlib import Path

import numpy as np

from .checks import positive
from .loop import Loop

TIMING = Path(__file__).resolve().parent.parent / "rtl" / "pll_timing.svh"
CLK_CTL = 10e-9                 # period of clk_ctl
TRIALS = 4                      # codes 0 and 15, then two codes of the window they place
# The counter's handshake after each count: two-flop synchronisers each way and one fb2 cycle.
# T_ACK is only the logic's timeout for it, so it is not on a working path.
HANDSHAKE = 8
NEEDED = ("T_BIAS", "T_VCO", "T_DIV", "T_STEP", "WIN", "T_SETTLE", "RETRY_MAX")

# The model has no static error, and the transistor loop carries about 4 ps of its own on top of the
# transient, so we call it settled at 10 ps, a third of the loop bench's 30 ps lock row.
TOLERANCE = 10e-12
CYCLES = 1000                   # 5 us of reference cycles after the last hold fall
HELD = 200                      # settled only if this many final cycles stay inside the tolerance
STARTS = (-0.875, -0.625, -0.375, -0.125, 0.125, 0.375, 0.625, 0.875)  # e0 as shares of the reference period

DECLARATION = re.compile(r"localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;\s*(//.*)?")


class NotSettled(ValueError):
    """The loop did not hold the tolerance by the end of the run."""


# TIMING FILE

def read_timing(path=TIMING):
    """The `localparam int` constants of the start-up sequence, in clk_ctl cycles, by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read the timing file {path}: {error}") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("//"):
            continue
        if not line.startswith("localparam"):
            raise ValueError(f"{path}:{number}: not a localparam: {line!r}")
        if not re.match(r"localparam\s+int\b", line):
            continue
        match = DECLARATION.fullmatch(line)
        if match is None:
            raise ValueError(f"{path}:{number}: cannot read {line!r}")
        name, value = match[1], int(match[2])
        if name in values:
            raise ValueError(f"{path}:{number}: {name} is declared twice")
        values[name] = value

    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    negative = [name for name in NEEDED if values[name] < 0]
    if negative:
        raise ValueError(f"{path}: {', '.join(negative)} must not be below zero")
    if values["WIN"] == 0:
        raise ValueError(f"{path}: WIN must be above zero")
    return values


# SEQUENCE UP TO THE LAST HOLD FALL

# Each of the logic's timers ends one cycle after it reaches zero, the accept window is read in a
# cycle of its own, and hold leaves the sequencer through a flop one cycle after the search moves it.
# The logic bench holds these counts against the RTL's own falls of hold.
TIMER_END = 1
READ = 1
OUTPUT = 1


def sequence(timing):
    """Worst path up to the last fall of hold, in seconds, by part.

    Every one of the TRIALS counts is taken and all RETRY_MAX retries, each after its own read of the
    accept window. The last retry's read can still find the neighbours on opposite sides, and the logic then
    steps back to the band it tried first, so the path ends with that return's fall of hold."""
    move = _move(timing)
    cycles = {
        "bias": _wait(timing, "T_BIAS"),
        "oscillator": _wait(timing, "T_VCO") + _wait(timing, "T_DIV"),
        "search": TRIALS * (_wait(timing, "T_STEP") + timing["WIN"] + HANDSHAKE) + _wait(timing, "T_STEP") + OUTPUT,
        "retries": timing["RETRY_MAX"] * move,
        "return": move if timing["RETRY_MAX"] > 0 else 0,
    }
    return {part: count * CLK_CTL for part, count in cycles.items()}


def hold_falls(timing, moves):
    """Times of the falls of hold from the start, when the search moves the band `moves` times."""
    if not isinstance(moves, int) or not 0 <= moves <= timing["RETRY_MAX"] + 1:
        raise ValueError(f"moves must be an integer from 0 to RETRY_MAX + 1, got {moves!r}")
    parts = sequence(timing)
    first = parts["bias"] + parts["oscillator"] + parts["search"]
    return [first + k * _move(timing) * CLK_CTL for k in range(moves + 1)]


def _wait(timing, name):
    return timing[name] + TIMER_END


def _move(timing):
    return _wait(timing, "T_SETTLE") + _wait(timing, "T_STEP") + READ


# LOOP SETTLING AFTER HOLD FALLS

def settling(loop, vlock, vmid, starts=STARTS, cycles=CYCLES, tolerance=TOLERANCE):
    """Longest time from the fall of hold until the phase error stays within tolerance, over the starts.

    Every filter capacitor starts at vmid and the loop locks at vlock. Time is counted from the first
    reference edge, and a start that has not held the tolerance for HELD cycles at the end raises."""
    if not isinstance(loop, Loop):
        raise ValueError(f"loop must be a Loop, got {loop!r}")
    tolerance = positive("tolerance", tolerance)
    if not isinstance(cycles, int) or cycles <= HELD:
        raise ValueError(f"cycles must be an integer above {HELD}, got {cycles!r}")
    period = 1.0 / loop.f_ref

    worst = 0.0
    for share in starts:
        times, errors, _ = loop.step(share * period, vmid - vlock, cycles, vlock=vlock)
        outside = np.nonzero(~(np.abs(errors) <= tolerance))[0]
        first = int(outside[-1]) + 1 if outside.size else 0
        if first > cycles - HELD:
            raise NotSettled(
                f"the loop did not settle within {tolerance * 1e12:.0f} ps in {cycles} reference cycles "
                f"(Kvco {loop.kvco / 1e6:.0f} MHz/V, lock at {vlock:.3f} V, e0 {share:+.3f} of a period, "
                f"last error {errors[-1] * 1e12:.1f} ps)")
        worst = max(worst, float(times[first]))
    return worst
