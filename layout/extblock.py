"""Adds the EXTBlock layer (111/0) over every rppd body of a GDS written by Magic, in place.

Magic writes rppd without EXTBlock, which the kit's DRC and LVS decks need. The block covers the
salicide block across the resistor and runs 0.18 um past the poly heads along it, as the kit's
own PCell draws it.

    $PYTHON_EXE layout/extblock.py build/layout/agc.gds
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
HEAD_MARGIN_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    margin = round(HEAD_MARGIN_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        def shapes(layer):
            return db.Region(cell.shapes(layout.layer(*layer)))

        bodies = shapes(POLYRES)
        if bodies.is_empty():
            continue
        salblock = shapes(SALBLOCK)
        poly = shapes(GATPOLY)
        target = cell.shapes(layout.layer(*EXTBLOCK))
        for body in bodies.each():
            box = db.Region(body)
            pieces = salblock.interacting(box) + poly.interacting(box).sized(margin)
            if pieces.is_empty():
                raise SystemExit(f"{path}: rppd body at {body.bbox()} in {cell.name} has no poly or salicide block")
            target.insert(pieces.bbox())
            count += 1
    if count == 0:
        raise SystemExit(f"{path}: no rppd body (PolyRes 128/0) found")
    layout.write(path)
    print(f"{path}: EXTBlock over {count} rppd bodies")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py GDS")
    add_extblock(sys.argv[1])
