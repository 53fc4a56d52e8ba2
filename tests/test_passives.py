import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aqunel.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OMEGA = 2 * np.pi * 24e9
VELOCITY = 299792458 / 2


@pytest.fixture(scope="module")
def passives(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("passives")
    shutil.copy(ROOT / "tests" / "cases" / "passives.cir", folder)
    shutil.copy(ROOT / "spice" / "passives.spice", folder)
    done = subprocess.run(["ngspice", "-b", "passives.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    table = read_wrdata(folder / "passives.txt")
    values = {name: table.vector(name, is_complex=True)[0] for name in ("v(ind)", "v(in_a)", "v(out_a)", "v(out_b)")}
    table = read_wrdata(folder / "passives17.txt")
    values.update({name: table.vector(name, is_complex=True)[0] for name in ("v(ind17)", "v(out_c)")})
    return values


def test_inductor_has_q_of_seven_at_24ghz(passives):
    impedance = passives["v(ind)"]
    assert impedance.imag == pytest.approx(OMEGA * 100e-12, rel=1e-6)
    assert impedance.imag / impedance.real == pytest.approx(7.0, rel=1e-6)


def test_lossless_line_is_matched_and_delays_by_its_length(passives):
    # S21 = 2 v(out) for a 1 V source behind 50 ohm; eight sections hold the phase within 1%.
    # An L-then-C section reflects about half its electrical length, 0.063 here; a factor of 2
    # in either element would reflect 0.3.
    transmission = 2 * passives["v(out_a)"]
    reflection = 2 * passives["v(in_a)"] - 1
    assert abs(transmission) == pytest.approx(1.0, abs=3e-3)
    assert abs(reflection) < 0.07
    assert -np.angle(transmission) == pytest.approx(OMEGA * 1e-3 / VELOCITY, rel=0.01)


def test_line_at_q_of_seven_loses_beta_length_over_fourteen(passives):
    loss_db = -20 * np.log10(abs(2 * passives["v(out_b)"]))
    expected_db = 20 / np.log(10) * (OMEGA * 1e-3 / VELOCITY) / (2 * 7)
    assert loss_db == pytest.approx(expected_db, rel=0.03)


def test_band_centre_sets_q_of_seven_at_17ghz(passives):
    impedance = passives["v(ind17)"]
    assert impedance.imag == pytest.approx(2 * np.pi * 17e9 * 100e-12, rel=1e-6)
    assert impedance.imag / impedance.real == pytest.approx(7.0, rel=1e-6)


def test_line_at_17ghz_loses_beta_length_over_fourteen(passives):
    loss_db = -20 * np.log10(abs(2 * passives["v(out_c)"]))
    expected_db = 20 / np.log(10) * (2 * np.pi * 17e9 * 1e-3 / VELOCITY) / (2 * 7)
    assert loss_db == pytest.approx(expected_db, rel=0.03)
