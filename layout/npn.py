"""Draws one npn13G2 with IHP's KLayout PCell into a GDS that Magic reads as it is.

Magic's own npn generator writes GDS that the DRC deck refuses, so each size comes from the
kit's PCell library (SG13_dev). Run with the klayout module's Python ($PYTHON_EXE):

    $PYTHON_EXE layout/npn.py 10 build/layout
"""

import os
import sys
from pathlib import Path

import klayout.db as db

# The PCell library imports pya, which the standalone module stands in for.
sys.modules["pya"] = db
LIBRARY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(LIBRARY), str(LIBRARY / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def draw(emitters, folder):
    if not 1 <= emitters <= 10:
        raise SystemExit(f"npn13G2 PCell takes 1 to 10 emitters, not {emitters}")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})
    cell = layout.create_cell(f"npn13G2_nx{emitters}")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    cell.flatten(True)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    box = cell.bbox().to_dtype(layout.dbu)
    print(f"{path}: {box.width():.3f} x {box.height():.3f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: npn.py EMITTERS FOLDER")
    draw(int(sys.argv[1]), Path(sys.argv[2]))
