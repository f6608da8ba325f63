#!/usr/bin/env python3
# Deliberate test bug: deletes the diode strap of a mirror from its built GDS.
# Used only by the fault open_mirror_strap, which LVS must catch.

import sys

import klayout.db as db

METAL3 = (30, 0)


def main(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"open_mirror_strap: no cell {cell_name} in {path}")

    # Find the one Metal3 strap
    layer = layout.find_layer(*METAL3)
    shapes = cell.shapes(layer) if layer is not None else None
    count = shapes.size() if shapes is not None else 0
    if count != 1:
        sys.exit(f"open_mirror_strap: {count} Metal3 shapes in {cell_name}, one diode strap expected")
    strap = next(shapes.each()).box

    # Delete it and write the GDS back
    shapes.clear()
    layout.write(path)
    print(f"open_mirror_strap: deleted the diode strap {strap} from {cell_name}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: open_mirror_strap.py CELL.gds CELL")
    main(sys.argv[1], sys.argv[2])
