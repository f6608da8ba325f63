#!/usr/bin/env python3
# Deliberate test bug: cuts a gap one grid step wide across a guard ring of a built GDS.
# Used only by the fault ring_gap, which the ring-closure check must catch.

import sys

import klayout.db as db

ACTIV = (1, 0)
METAL1 = (8, 0)
CONT = (6, 0)
GAP_NM = 5


def left_band(cell, layout):
    """The tallest Activ shape at the cell's left edge, which is the ring's left side."""
    layer = layout.find_layer(*ACTIV)
    boxes = [shape.bbox() for shape in cell.shapes(layer).each()] if layer is not None else []
    if not boxes:
        sys.exit("cut_ring_gap: the cell has no Activ")
    left = min(box.left for box in boxes)
    sides = [box for box in boxes if box.left == left and box.height() > box.width()]
    if not sides:
        sys.exit("cut_ring_gap: no upright Activ band at the cell's left edge")
    return max(sides, key=lambda box: box.height())


def main(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"cut_ring_gap: no cell {cell_name} in {path}")

    # Cut window across the left band at half its height
    band = left_band(cell, layout)
    gap = round(GAP_NM / 1000 / layout.dbu)
    y = band.center().y
    window = db.Region(db.Box(band.left - band.width(), y, band.right + band.width(), y + gap))

    # Cut diffusion and Metal1, and drop any contact the window touches
    for spec in (ACTIV, METAL1):
        layer = layout.find_layer(*spec)
        region = db.Region(cell.shapes(layer)) - window
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(region)
    contacts = cell.shapes(layout.find_layer(*CONT))
    touched = [shape for shape in contacts.each() if db.Region(shape.bbox()).interacting(window).count()]
    for shape in touched:
        contacts.erase(shape)

    layout.write(path)
    print(f"cut_ring_gap: cut {GAP_NM} nm across {band} of {cell_name} at y = {y * layout.dbu:.3f} um, "
          f"{len(touched)} contacts dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: cut_ring_gap.py CELL.gds CELL")
    main(sys.argv[1], sys.argv[2])
