"""make typ: the whole LNA at tt from the lna_sp and lna_noise runs that signoff sim leaves.

Usage, from the project root::

    signoff sim signoff/aqunel.toml lna_sp lna_noise --corner tt --out build/typ/signoff
    python3 -m aqunel.typ build/typ/signoff build/typ/aqunel_tt.s4p

signoff sim exits non-zero when a row is missed, including a row on the pending list, so make
goes on past it and this step decides. It fails when a run folder, a data file or the ngspice log
of either bench is missing, or when a log has an ngspice error line.
"""

import argparse
import re
import sys
from pathlib import Path

from .band import configuration, ghz, center
from .config import drawn_cells
from .report import build_report, run_folder, write_touchstone
from .wrdata import DataError

CORNER = "tt"
NGSPICE_ERROR = re.compile(r"^\s*Error\b.*$", re.MULTILINE)


def check_log(folder):
    """Refuse a run whose ngspice log is missing or holds an error line."""
    log = folder / "run.log"
    if not log.is_file():
        raise DataError(f"{log}: no ngspice log")
    if error := NGSPICE_ERROR.search(log.read_text(errors="replace")):
        raise DataError(f"{log}: the simulation failed: {error.group(0).strip()}")


def source_line(cells):
    drawn = ", ".join(cells) or "no cell"
    return (f"signoff sim {configuration()} at {CORNER}, {ghz(center())} GHz top level, {drawn} extracted from "
            f"their layouts, other cells as schematics")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.typ")
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("touchstone", type=Path, help="output file, must end in .s4p")
    args = parser.parse_args(argv)

    sp = run_folder(args.folder, "lna_sp", CORNER)
    noise = run_folder(args.folder, "lna_noise", CORNER)
    try:
        for folder in (sp, noise):
            if not folder.is_dir():
                raise DataError(f"{folder}: no such run folder")
            check_log(folder)
        cells = drawn_cells()
        portset, lines = build_report(sp, noise_path=noise / "noise.txt")
        write_touchstone(portset, args.touchstone, source=source_line(cells))
    except (ValueError, OSError) as error:
        print(f"aqunel.typ: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"{source_line(cells)}; wrote {args.touchstone}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
