#!/usr/bin/env python3
"""Plot the phase error by reference cycle of loop runs: plot_lock.py OUT.png RUN_FOLDER..."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(out, folders):
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for folder in folders:
        table = np.loadtxt(Path(folder) / "phase_error.txt", ndmin=2)
        axis.plot(np.arange(len(table)), table[:, 1] * 1e12, marker=".", label=Path(folder).name)
    axis.axhspan(-30, 30, color="0.9", zorder=0)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("phase error, ps (fb late > 0)")
    axis.set_title("Whole transistor deck, schematic")
    axis.grid(True, alpha=0.4)
    axis.legend()
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_lock.py OUT.png RUN_FOLDER...")
    main(sys.argv[1], sys.argv[2:])
