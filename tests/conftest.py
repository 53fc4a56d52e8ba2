import os

# Keep BLAS on one thread; the whole run is meant for a single core.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aqunel.sparams import PORTS

CASES = Path(__file__).parent / "cases"
GRID = np.arange(2, 121) * 0.5e9


def _run_ngspice(deck, dut, folder):
    """Copy a deck from tests/cases with its DUT into ``folder`` and run it there."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / deck, folder / deck)
    shutil.copy(CASES / "tpad.inc", folder / "tpad.inc")
    shutil.copy(CASES / f"dut_{dut}.inc", folder / "dut.inc")
    result = subprocess.run(
        ["ngspice", "-b", deck],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=60,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    assert result.returncode == 0, f"ngspice {deck} failed:\n{result.stdout}\n{result.stderr}"
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return folder


@pytest.fixture(autouse=True)
def band_unset(monkeypatch):
    """Every test reads the 24 GHz band unless it sets SIGNOFF_BAND itself, whatever the shell holds."""
    monkeypatch.delenv("SIGNOFF_BAND", raising=False)


@pytest.fixture
def ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck, dut="straight", folder=None):
        return _run_ngspice(deck, dut, folder or tmp_path / f"{Path(deck).stem}_{dut}")

    return run


def balanced_s(dd, cc):
    """Single-ended 4-port (PORTS order) of a balanced network without mode conversion.

    ``dd`` and ``cc`` are (n, 2, 2) arrays referred to 100 and 25 ohm.
    """
    same = (dd + cc) / 2
    cross = (cc - dd) / 2
    s = np.zeros((dd.shape[0], 4, 4), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[:, 2 * i, 2 * j] = same[:, i, j]
            s[:, 2 * i + 1, 2 * j + 1] = same[:, i, j]
            s[:, 2 * i, 2 * j + 1] = cross[:, i, j]
            s[:, 2 * i + 1, 2 * j] = cross[:, i, j]
    return s


def two_port(s11=0.0, s21=0.5, s12=0.5, s22=0.0, points=len(GRID)):
    """(n, 2, 2) array from scalars or per-frequency arrays."""
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return s


def write_wrdata(path, scale_name, scale, columns):
    """Write a file the way ngspice wrdata does: complex columns give a name twice."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(data):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def write_ac_setting(folder, setting, s, frequency=GRID, order=PORTS):
    """Write the four drive files of one setting from a 4-port S matrix (PORTS order)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for column, driven in enumerate(PORTS):
        voltages = {port: s[:, row, column] / 2 for row, port in enumerate(PORTS)}
        voltages[driven] = voltages[driven] + 0.5
        columns = [(f"v({port})", voltages[port]) for port in order]
        write_wrdata(folder / f"ac_{setting}_{driven}.txt", "frequency", frequency, columns)
    return folder


@pytest.fixture
def ac_setting():
    return write_ac_setting


@pytest.fixture
def balanced():
    return balanced_s


@pytest.fixture
def make_two_port():
    return two_port


@pytest.fixture
def wrdata_writer():
    return write_wrdata
