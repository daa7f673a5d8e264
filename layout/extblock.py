"""Add the EXTBlock layer over every rppd body in a GDS written by Magic."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    poly = layout.find_layer(*POLY)
    polyres = layout.find_layer(*POLYRES)
    if poly is None or polyres is None:
        sys.exit(f"extblock: {path} has no poly resistor")
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))

    # Magic's own rule grows the whole resistor poly, heads included
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        resistor = db.Region(cell.shapes(poly)).interacting(bodies) + bodies
        cell.shapes(extblock).insert(resistor.merged().sized(grow))
        count += 1
    if count == 0:
        sys.exit(f"extblock: {path} has no poly resistor")
    layout.write(path)
    print(f"extblock: {count} resistor cells in {path}")


if __name__ == "__main__":
    main()
