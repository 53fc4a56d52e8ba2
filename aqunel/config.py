"""Where the sign-off configuration lies, and which cells it reads from their layouts."""

import tomllib
from pathlib import Path

from .wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
MODELS = "signoff/aqunel.toml"
LIMITS = ROOT / "signoff" / "aqunel.limits.toml"


def drawn_cells():
    """Cells that the models configuration reads from their layouts."""
    with open(ROOT / MODELS, "rb") as stream:
        return [cell["name"] for cell in tomllib.load(stream).get("cell", []) if cell.get("layout")]


def limit(row, key, path=LIMITS):
    """A bound of one row of the specification, from the locked limits file."""
    with open(path, "rb") as stream:
        rows = {spec["name"]: spec for spec in tomllib.load(stream).get("spec", [])}
    if row not in rows or key not in rows[row]:
        raise DataError(f"{path}: row {row} has no {key}")
    return float(rows[row][key])


def project_limit(row, key):
    """A bound of one of the project's own rows, from the sign-off configuration."""
    return limit(row, key, ROOT / MODELS)
