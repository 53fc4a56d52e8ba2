"""The kit's wide-line space rules on Metal1 to Metal5, read by their words, on a drawn cell's GDS.

The kit's design rules ask for more space beside a wide line (the Metal1 and Metal(n) tables):

    M1.e, Mn.e   beside a line wider than w_e, over a parallel run longer than run_e, a space of s_e
    M1.f, Mn.f   beside a line wider than w_f, over a parallel run longer than run_f, a space of s_f

A part of a layer is wide where an opening by half the width leaves it, so a line exactly w wide is
not. A pair of edges closer than s whose projection on each other is longer than the run breaks the
rule when the part of one of them that bounds a wide part is longer than the run too. The other
line may be wide or narrow, and may be part of the same polygon (a notch).

The values are read from the kit's DRC rule file (sg13g2_tech_default.json under $PDK_ROOT). The
kit's KLayout deck, which signoff's drc runs, marks no M1.e or Mn.e space where both lines are wider
than w_e; this check holds the drawn cells to those rules in its place.
"""

import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# GDS layer of each metal's drawing (datatype 0), as in the kit's layer table
METAL_LAYERS = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}


class LineSpaceError(ValueError):
    """An input that the check can't read: it fails rather than pass."""


@dataclass(frozen=True)
class Rule:
    name: str  # the kit's name, such as M1.e
    layer: int  # GDS layer, datatype 0
    width: float  # um: a line wider than this
    run: float  # um: over a parallel run longer than this
    space: float  # um: needs at least this space


@dataclass(frozen=True)
class Marker:
    rule: str
    x: float  # um, centre of the pair, in the top cell's coordinates
    y: float
    space: float  # um


def kit_rules(pdk_root=None):
    """M1.e, M1.f and M2.e to M5.f with the kit's values."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise LineSpaceError("PDK_ROOT is not set, so the kit's rule values can't be read")
    path = Path(root) / RULE_FILE
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LineSpaceError(f"{path}: no drc_rules to read ({error})") from None
    rules = []
    for level, layer in METAL_LAYERS.items():
        table = "M1" if level == 1 else "Mn"
        for letter in "ef":
            key = f"{table}_{letter}"
            try:
                space, width, run = (float(values[key + suffix]) for suffix in ("", "_w", "_cr"))
            except (KeyError, TypeError, ValueError) as error:
                raise LineSpaceError(f"{path}: no value for {key} ({error})") from None
            rules.append(Rule(f"M{level}.{letter}", layer, width, run, space))
    return rules


def read_cell(path, top=None):
    """The layout and its top cell (by default the one named like the file)."""
    path = Path(path)
    if not path.is_file():
        raise LineSpaceError(f"{path}: not found")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LineSpaceError(f"{path}: not a readable layout ({error})") from None
    name = top if top is not None else path.stem
    cell = layout.cell(name)
    if cell is None:
        raise LineSpaceError(f"{path}: no cell {name}")
    return layout, cell


def rule_markers(layout, cell, rule):
    """Every pair of edges of the cell, its subcells flattened, that breaks the rule."""
    dbu = layout.dbu
    metal = kdb.Region(cell.begin_shapes_rec(layout.layer(rule.layer, 0)))
    metal.merge()
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    wide_outline = metal.edges() & wide.edges()
    run = round(rule.run / dbu)
    pairs = metal.space_check(round(rule.space / dbu), False, kdb.Metrics.Projection, None, run + 1, None)
    markers = []
    for pair in pairs.each():
        if any((kdb.Edges([edge]) & wide_outline).length() > run for edge in (pair.first, pair.second)):
            centre = pair.bbox().center()
            markers.append(Marker(rule.name, round(centre.x * dbu, 3), round(centre.y * dbu, 3),
                                  round(pair.distance() * dbu, 3)))
    return sorted(markers, key=lambda marker: (marker.x, marker.y))


def cell_markers(path, rules, top=None):
    """{rule name: markers} of one GDS file, every rule listed, those without markers too."""
    layout, cell = read_cell(path, top)
    return {rule.name: rule_markers(layout, cell, rule) for rule in rules}


def report_lines(cell, found):
    """One line a rule: CELL/RULE, the count, and up to four places."""
    lines = []
    for name, markers in found.items():
        places = ", ".join(f"({marker.x}, {marker.y}) {marker.space} um apart" for marker in markers[:4])
        more = f" and {len(markers) - 4} more" if len(markers) > 4 else ""
        lines.append(f"{cell}/{name}: {len(markers)}" + (f" at {places}{more}" if markers else ""))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.linespace",
                                     description="The kit's wide-line space rules on drawn cells; "
                                                 "exit 1 on a marker, 2 on an input it can't read.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with a top cell named like the file")
    args = parser.parse_args(argv)
    try:
        rules = kit_rules()
        results = [(Path(path).stem, cell_markers(path, rules)) for path in args.gds]
    except LineSpaceError as error:
        print(f"aqunel.linespace: error: {error}", file=sys.stderr)
        return 2
    total = 0
    for cell, found in results:
        print("\n".join(report_lines(cell, found)))
        total += sum(len(markers) for markers in found.values())
    print(f"aqunel.linespace: {total} markers on {len(results)} cells, rules "
          + " ".join(rule.name for rule in rules))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
