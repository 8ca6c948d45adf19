"""Add EXTBlock over every rppd body of a GDS written by Magic."""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    source = layout.find_layer(*POLYRES)
    if source is None:
        print(f"add_extblock: {path} has no PolyRes, nothing to add")
        return 0
    target = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        for shape in cell.shapes(source).each():
            cell.shapes(target).insert(shape.polygon)
            count += 1
    layout.write(path)
    print(f"add_extblock: {count} EXTBlock shapes added to {path}")
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: add_extblock.py GDS")
    add_extblock(sys.argv[1])
