import math
import numbers

import numpy as np


def positive(name, value):
    """Return value as a float, or raise ValueError unless it is a finite number above zero."""
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be finite and above zero, got {value!r}")
    return value


def non_negative(name, value):
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0.0:
        raise ValueError(f"{name} must be finite and not below zero, got {value!r}")
    return value


def frequencies(f):
    """Return f (Hz) as a float array, or raise ValueError on an empty, non-finite or non-positive entry."""
    try:
        f = np.asarray(f, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"frequencies must be numbers: {error}") from None
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0.0):
        raise ValueError("frequencies must be finite and above zero")
    return f
