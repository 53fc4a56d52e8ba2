"""Where the sign-off configuration lies, and which cells it reads from their layouts."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "signoff/aqunel.toml"


def drawn_cells():
    """Cells that the models configuration reads from their layouts."""
    with open(ROOT / MODELS, "rb") as stream:
        return [cell["name"] for cell in tomllib.load(stream).get("cell", []) if cell.get("layout")]
