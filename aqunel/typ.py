"""The whole LNA at the typical corner: mixed-mode S-parameters, K and NF at 24 GHz.

Usage, from the project root after make netlist::

    python3 -m aqunel.typ build/typ

Runs benches/lna_sp.sp and benches/lna_noise.sp on the schematic netlists and writes
aqunel_tt.s4p (single-ended, ports in_p in_n out_p out_n, 50 ohm, maximum gain).
"""

import argparse
import sys
from pathlib import Path

from . import runner
from .report import build_report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.typ")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    corner = runner.corners()["tt"]
    try:
        sp, noise = runner.run_many([
            (runner.ROOT / "benches" / "lna_sp.sp", corner, args.folder / "lna_sp"),
            (runner.ROOT / "benches" / "lna_noise.sp", corner, args.folder / "lna_noise"),
        ])
        portset, lines = build_report(sp, noise_path=noise / "noise.txt")
        target = args.folder / "aqunel_tt.s4p"
        portset.se.write_touchstone(str(target))
    except (runner.RunError, ValueError, OSError) as error:
        print(f"aqunel.typ: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"schematic netlists at tt; wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
