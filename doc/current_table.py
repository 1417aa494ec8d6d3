#!/usr/bin/env python3
"""The drawn core's current-density table for the datasheet, from the rows that layout/vco_core.tcl prints in Magic's log."""
import argparse
import sys
from pathlib import Path

HEADER = ("Path", "Layer", "Width or cuts", "Current", "Limit at 105 °C", "Margin")


class TableError(Exception):
    pass


def rows(text):
    """Each distinct 'current:' row once, in the order drawn, with how many places it stands for."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("current:"):
            continue
        fields = [field.strip() for field in line[len("current:"):].split("|")]
        if len(fields) != 6 or not all(fields):
            raise TableError(f"line {number}: {line!r} is not a row of six fields")
        try:
            current, limit, margin = float(fields[3].split()[0]), float(fields[4].split()[0]), float(fields[5])
        except ValueError:
            raise TableError(f"line {number}: {line!r} has a figure that is not a number") from None
        if current <= 0 or limit <= 0 or abs(limit / current - margin) > 0.01 * margin + 0.006:
            raise TableError(f"line {number}: margin {margin} is not the limit over the current")
        key = tuple(fields)
        found[key] = found.get(key, 0) + 1
    if not found:
        raise TableError("the log holds no current rows")
    return list(found.items())


def markdown(table):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for fields, count in table:
        path = fields[0] if count == 1 else f"{fields[0]} (×{count})"
        lines.append("| " + " | ".join([path, *fields[1:]]) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="build/gds/magic.log from make gds")
    args = parser.parse_args()
    try:
        print(markdown(rows(args.log.read_text())))
    except (TableError, OSError) as error:
        print(f"current_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
