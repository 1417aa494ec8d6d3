#!/usr/bin/env python3
"""Tuning curves and phase noise by source from the blocks bench's record (blocks.json in its run folder)."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def load(folders):
    records = []
    for folder in folders:
        path = Path(folder) / "blocks.json"
        if not path.is_file():
            raise SystemExit(f"plot_blocks: no blocks.json in {folder}")
        records.append(json.loads(path.read_text()))
    return records


def tuning(records, out):
    figure, axes = plt.subplots(1, len(records), figsize=(3.2 * len(records), 3.2), sharey=True, squeeze=False)
    for axis, record in zip(axes[0], records):
        vdd = record["vdd"]
        for band, (low, high) in sorted(record["edges"].items(), key=lambda item: int(item[0])):
            axis.plot([0.25 * vdd, 0.75 * vdd], [low / 1e9, high / 1e9], color="0.6", lw=0.8)
        for band, points in record["curves"].items():
            volts = [p[0] for p in points]
            axis.plot(volts, [p[1] / 1e9 for p in points], lw=1.5, label=f"band {band}")
        axis.axhspan(6.25, 6.55, color="tab:green", alpha=0.12)
        axis.set_title(f"{record['corner']}, extracted core", fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.legend(fontsize=7)
    axes[0][0].set_ylabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def noise(records, out):
    figure, axes = plt.subplots(1, len(records), figsize=(3.6 * len(records), 3.4), sharey=True, squeeze=False)
    for axis, record in zip(axes[0], records):
        for key in ("noise_freq", "noise", "bandwidth_hz", "inband_allowance_dbc"):
            if key not in record:
                raise SystemExit(f"plot_blocks: the {record['corner']} record has no {key}; run the blocks bench again")
        freq = [f / 1e6 for f in record["noise_freq"]]
        for source, level in record["noise"].items():
            axis.semilogx(freq, level, lw=2.0 if source == "total" else 1.0, label=source)
        bandwidth = record["bandwidth_hz"] / 1e6
        axis.plot([freq[0], bandwidth], [record["inband_allowance_dbc"]] * 2, color="k", ls="--", lw=0.8,
                  label="in-band allowance")
        axis.set_xlabel("offset from 6.4 GHz (MHz)")
        axis.set_ylim(-170, -80)
        axis.grid(True, which="both", lw=0.3)
        axis.set_title(f"closed loop by source, model, {record['corner']}", fontsize=9)
    axes[0][0].set_ylabel("L(f) (dBc/Hz)")
    axes[0][-1].legend(fontsize=7, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="run folders of the blocks bench, one for each corner")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the two PNG files")
    args = parser.parse_args()
    records = load(args.folders)
    out = Path(args.out)
    tuning(records, out / "tuning_curves.png")
    noise(records, out / "phase_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
