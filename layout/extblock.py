"""Add the EXTBlock marker (111/0) over every rppd body in a GDS that Magic wrote.

Magic writes rppd without it, and its own GDS reader, like the kit's decks, takes a polysilicon
resistor only where EXTBlock covers the PolyRes marker (128/0)."""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def mark(path):
    layout = db.Layout()
    layout.read(path)
    source = layout.find_layer(*POLYRES)
    if source is None:
        return 0
    target = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        for shape in cell.shapes(source).each():
            cell.shapes(target).insert(shape.polygon)
            count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py FILE.gds")
    print(f"extblock: {mark(sys.argv[1])} rppd bodies marked in {sys.argv[1]}")
