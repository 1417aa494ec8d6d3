import argparse
import itertools
import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import Loop  # noqa: E402
from model.netlist import read_filter, spice_number  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def corners(loop, gain_spread, rc_spread):
    """(gain, r, c, bandwidth, margin) at nominal and at every corner of Icp·Kvco, R and C."""
    rows = [(1.0, 1.0, 1.0) + loop.crossover()]
    for gain, r, c in itertools.product((1 - gain_spread, 1 + gain_spread), (1 - rc_spread, 1 + rc_spread),
                                        (1 - rc_spread, 1 + rc_spread)):
        corner = Loop(loop.icp * gain, loop.kvco, loop.filt.scaled(r, c), loop.n, loop.f_ref, loop.lag,
                      loop.t_reset)
        rows.append((gain, r, c) + corner.crossover())
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop bandwidth and phase margin of the filter cell (model).")
    parser.add_argument("--lpf", default=str(ROOT / "cells" / "lpf.sp"))
    parser.add_argument("--pump-cap", required=True, type=spice_number, help="pump output capacitance, F")
    parser.add_argument("--varactor-cap", required=True, type=spice_number, help="varactor load at vtune, F")
    parser.add_argument("--monitor-cap", required=True, type=spice_number, help="monitor inputs at vtune, F")
    parser.add_argument("--extra-vtune-cap", default=0.0, type=spice_number,
                        help="any other load at vtune, such as the hold switch's junctions, F")
    parser.add_argument("--switches", default="XMsn,XMsp", help="devices in R3's path, closed, comma-separated")
    parser.add_argument("--switch-ohms", default=450.0, type=spice_number,
                        help="on-resistance of those devices together near mid-window, ohm")
    parser.add_argument("--icp", default=300e-6, type=spice_number, help="A")
    parser.add_argument("--kvco", default=250e6, type=spice_number, help="Hz/V")
    parser.add_argument("--temp", default=27.0, type=float, help="degC, for the resistors and capacitors")
    parser.add_argument("--gain-spread", default=0.25, type=float, help="relative spread of Icp·Kvco")
    parser.add_argument("--rc-spread", default=0.10, type=float, help="relative spread of R and of C")
    args = parser.parse_args(argv)

    vtune_load = args.varactor_cap + args.monitor_cap + args.extra_vtune_cap
    # parallel devices, each at its share of the whole
    labels = [label for label in args.switches.split(",") if label]
    switches = {label: len(labels) * args.switch_ohms for label in labels}
    filt, parts = read_filter(args.lpf, args.pump_cap, vtune_load, temp_c=args.temp, closed=switches)
    loop = Loop(args.icp, args.kvco, filt)

    # FILTER AS SEEN
    print(f"filter {args.lpf} at {args.temp:g} C (model card values)")
    print(f"  R1 {filt.r1 / 1e3:.3f} kohm ({' '.join(parts['r1'])})   C1 {filt.c1 * 1e12:.3f} pF")
    print(f"  C2 {filt.c2 * 1e15:.1f} fF: cell {parts['c2_cell'] * 1e15:.1f} + pump {args.pump_cap * 1e15:.1f}")
    print(f"  R3 {filt.r3 / 1e3:.3f} kohm ({' '.join(parts['r3'])})   C3 {filt.c3 * 1e15:.1f} fF: "
          f"cell {parts['c3_cell'] * 1e15:.1f} + varactor {args.varactor_cap * 1e15:.1f} "
          f"+ monitor {args.monitor_cap * 1e15:.1f} + other {args.extra_vtune_cap * 1e15:.1f}")
    if parts["ignored"]:
        print(f"  not counted: {' '.join(parts['ignored'])}")
    seen = filt.c2 + filt.c3
    print(f"  C1/(C2+C3) {filt.c1 / seen:.1f}   zero {1 / (2 * math.pi * filt.r1 * filt.c1) / 1e3:.0f} kHz   "
          f"R3-C3 pole {1 / (2 * math.pi * filt.r3 * filt.c3) / 1e6:.1f} MHz")
    print(f"loop Icp {args.icp * 1e6:.0f} uA, Kvco {args.kvco / 1e6:.0f} MHz/V, N {loop.n:g}, "
          f"f_ref {loop.f_ref / 1e6:g} MHz, sampling lag {loop.lag * 1e9:g} ns")

    # CORNERS
    rows = corners(loop, args.gain_spread, args.rc_spread)
    print(f"{'case':<10}{'IcpKvco':>9}{'R':>7}{'C':>7}{'bw_mhz':>9}{'pm_deg':>9}{'pole/bw':>9}")
    for index, (gain, r, c, bandwidth, margin) in enumerate(rows):
        label = "nominal" if index == 0 else f"corner {index}"
        pole = 1 / (2 * math.pi * filt.r3 * r * filt.c3 * c)
        print(f"{label:<10}{gain:>9.2f}{r:>7.2f}{c:>7.2f}{bandwidth / 1e6:>9.2f}{margin:>9.1f}"
              f"{pole / bandwidth:>9.1f}")
    bandwidths = [row[3] for row in rows]
    margins = [row[4] for row in rows]
    print(f"model: bandwidth {min(bandwidths) / 1e6:.2f} to {max(bandwidths) / 1e6:.2f} MHz, "
          f"phase margin {margins[0]:.1f} deg nominal and {min(margins):.1f} deg at worst")
    return rows


if __name__ == "__main__":
    main()
