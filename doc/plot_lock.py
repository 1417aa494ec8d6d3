#!/usr/bin/env python3
"""Plot the lock transient of one loop bench run folder: plot_lock.py OUT.png RUN_FOLDER CORNER"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def table(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise SystemExit(f"plot_lock: no {path}")
    return np.loadtxt(path, ndmin=2)


def main(out, folder, corner):
    step = table(folder, "step_phase_error.txt")[1:, 1] * 1e12
    model = table(folder, "model_step.txt")[:, 1] * 1e12 if (Path(folder) / "model_step.txt").is_file() else None
    settle = table(folder, "settle_phase_error.txt")[:, 1] * 1e12
    lock = table(folder, "lock_phase_error.txt")[1:, 1] * 1e12

    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90, gridspec_kw={"width_ratios": [2.2, 1]})
    left.plot(np.arange(settle.size), settle, color="0.6", lw=1, label="settling run, feedback stand-in")
    left.plot(np.arange(step.size), step, "o", ms=3, label="run step, whole deck")
    if model is not None:
        left.plot(np.arange(model.size), model, "-", lw=1.2, label="model, same start")
    left.axhspan(-30, 30, color="0.92", zorder=0)
    left.set_xlabel("reference cycle from the step")
    left.set_ylabel("phase error, ps (fb late > 0)")
    left.legend(fontsize=7)
    left.grid(True, alpha=0.4)

    right.plot(np.arange(lock.size), lock, "o-", ms=3, color="C3")
    right.axhline(0, color="0.5", lw=0.8)
    right.set_xlabel("reference cycle, run lock")
    right.set_ylabel("phase error, ps")
    right.grid(True, alpha=0.4)

    fig.suptitle(f"Lock transient at {corner}, schematic: runs step and lock (whole transistor deck), "
                 "run settle (stand-in)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py OUT.png RUN_FOLDER CORNER")
    main(*sys.argv[1:])
