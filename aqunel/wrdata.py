"""Reader for ngspice ``wrdata`` files written with wr_singlescale and wr_vecnames.

The first line holds the scale name followed by one name per column. A complex
vector shows up as its name twice in a row (real, then imaginary part).
"""

import re
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """Simulation output that is missing, malformed or not usable."""


def normalize_name(name):
    """Lower-case a vector name and spell branch currents as ``i(source)``."""
    name = name.strip().lower()
    branch = re.fullmatch(r"(.+)#branch", name)
    if branch:
        return f"i({branch.group(1)})"
    return name


class Wrdata:
    """Columns of one wrdata file, looked up by vector name."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = Path(path)
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def __contains__(self, name):
        return normalize_name(name) in self.vectors

    def names(self):
        return list(self.vectors)

    def vector(self, name, is_complex=None):
        """Return one vector; ``is_complex`` True or False also checks its type."""
        key = normalize_name(name)
        if key not in self.vectors:
            found = ", ".join(self.vectors) or "none"
            raise DataError(f"{self.path}: vector '{name}' not found (has: {found})")
        values = self.vectors[key]
        if is_complex is True and not np.iscomplexobj(values):
            raise DataError(f"{self.path}: vector '{name}' is real, expected a complex (AC) vector")
        if is_complex is False and np.iscomplexobj(values):
            raise DataError(f"{self.path}: vector '{name}' is complex, expected a real vector")
        return values

    def first_of(self, names, is_complex=None):
        """Return the first vector present out of a list of accepted names."""
        for name in names:
            if name in self:
                return self.vector(name, is_complex)
        found = ", ".join(self.vectors) or "none"
        wanted = " or ".join(f"'{name}'" for name in names)
        raise DataError(f"{self.path}: none of {wanted} found (has: {found})")


def _parse_number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_wrdata(path, scale=None):
    """Read a wrdata file into a :class:`Wrdata`; raise :class:`DataError` on any defect.

    With ``scale`` given ('time', 'frequency'), a file on another scale is refused too.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: file not found") from None
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise DataError(f"{path}: empty file")

    header = lines[0][1]
    if _parse_number(header[0]) is not None:
        raise DataError(f"{path}: no header line; write it with 'set wr_vecnames'")
    if len(header) < 2:
        raise DataError(f"{path}: header names no vectors")

    # column layout
    scale_name = normalize_name(header[0])
    if scale is not None and scale_name != scale:
        raise DataError(f"{path}: scale is '{scale_name}', expected '{scale}'")
    layout = []
    column = 1
    while column < len(header):
        name = normalize_name(header[column])
        if name == scale_name:
            raise DataError(f"{path}: scale '{header[0]}' repeats; write it with 'set wr_singlescale'")
        if any(name == seen for seen, _, _ in layout):
            raise DataError(f"{path}: vector '{header[column]}' appears twice in the header")
        pair = column + 1 < len(header) and normalize_name(header[column + 1]) == name
        layout.append((name, column, pair))
        column += 2 if pair else 1

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise DataError(
                f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}"
            )
        row = []
        for field in fields:
            value = _parse_number(field)
            if value is None:
                raise DataError(f"{path}: line {number}: '{field}' is not a number")
            if not np.isfinite(value):
                raise DataError(f"{path}: line {number}: value '{field}' is not finite")
            row.append(value)
        rows.append(row)
    if not rows:
        raise DataError(f"{path}: header but no data rows")
    data = np.array(rows)

    vectors = {}
    for name, column, pair in layout:
        if pair:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column]
    return Wrdata(path, scale_name, data[:, 0], vectors)
