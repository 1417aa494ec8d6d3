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
    model = None
    if (Path(folder) / "model_step.txt").is_file():
        columns = table(folder, "model_step.txt")
        if columns.shape[1] < 3:
            raise SystemExit(f"plot_lock: {folder}/model_step.txt has no model on the deck's final offset")
        # the model as compared: its own final offset swapped for the deck's
        model = columns[:, 2] * 1e12
    # the whole path has no settling run, and its locked cycles are the step run's last ten
    two_run = (Path(folder) / "lock_phase_error.txt").is_file()
    if two_run:
        settle = table(folder, "settle_phase_error.txt")[:, 1] * 1e12
        lock = table(folder, "lock_phase_error.txt")[1:11, 1] * 1e12
    else:
        settle = None
        lock = step[-11:-1]

    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90, gridspec_kw={"width_ratios": [2.2, 1]})
    if settle is not None:
        left.plot(np.arange(settle.size), settle, color="0.6", lw=1, label="settling run, feedback stand-in")
    left.plot(np.arange(step.size), step, "o", ms=3, label="run step, whole deck")
    if model is not None:
        left.plot(np.arange(model.size), model, "-", lw=1.2, label="model, same start, on the deck's final offset")
    left.axhspan(-30, 30, color="0.92", zorder=0)
    left.set_xlabel("reference cycle from the step")
    left.set_ylabel("phase error, ps (fb late > 0)")
    left.legend(fontsize=7)
    left.grid(True, alpha=0.4)

    right.plot(np.arange(lock.size), lock, "o-", ms=3, color="C3")
    right.axhline(0, color="0.5", lw=0.8)
    right.set_xlabel("reference cycle, run lock" if two_run else "last ten reference cycles, run step")
    right.set_ylabel("phase error, ps")
    right.grid(True, alpha=0.4)

    runs = "runs step and lock (whole transistor deck), run settle (stand-in)" if two_run else \
        "run step (whole transistor deck)"
    fig.suptitle(f"Lock transient at {corner}, vco_core extracted and other blocks schematic: {runs}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py OUT.png RUN_FOLDER CORNER")
    main(*sys.argv[1:])
