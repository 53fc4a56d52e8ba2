import math

import numpy as np
import pytest

from aqunel import post
from aqunel.wrdata import DataError

from conftest import write_ac_setting

FREQUENCY = np.array([24e9])


def halves(delta, gain=3.0):
    """Two single-ended paths in_p -> out_p and in_n -> out_n of gains gain (1 +- delta/2)."""
    s = np.zeros((1, 4, 4), dtype=complex)
    s[:, 2, 0] = gain * (1 + delta / 2)
    s[:, 3, 1] = gain * (1 - delta / 2)
    return s


def figures(folder):
    return {name: float(value) for name, value in (line.split(" = ") for line in post.post_lna_mismatch(folder))}


# Sdd21 less Sdc21 is 20 log(2 / delta) in mixed-mode terms, whichever half is the stronger
@pytest.mark.parametrize("delta", [0.2, -0.2, 0.05])
def test_rejection_of_unequal_halves(tmp_path, delta):
    folder = write_ac_setting(tmp_path, "agc0", halves(delta), frequency=FREQUENCY)
    result = figures(folder)
    assert result["cmrr_mismatch_db"] == pytest.approx(20 * math.log10(2 / abs(delta)), abs=1e-4)
    assert result["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-4)
    imbalance = 20 * math.log10((1 + delta / 2) / (1 - delta / 2))
    assert result["imbalance_db"] == pytest.approx(imbalance, abs=1e-4)


def test_equal_halves_have_no_conversion(tmp_path):
    folder = write_ac_setting(tmp_path, "agc0", halves(0.0), frequency=FREQUENCY)
    assert figures(folder)["cmrr_mismatch_db"] > 200


def test_missing_drive_fails(tmp_path):
    folder = write_ac_setting(tmp_path, "agc0", halves(0.2), frequency=FREQUENCY)
    (folder / "ac_agc0_in_n.txt").unlink()
    with pytest.raises(DataError):
        post.post_lna_mismatch(folder)


def test_garbled_drive_fails(tmp_path, capsys):
    folder = write_ac_setting(tmp_path, "agc0", halves(0.2), frequency=FREQUENCY)
    path = folder / "ac_agc0_out_p.txt"
    path.write_text(path.read_text().replace("e+", "x+", 1))
    assert post.main(["lna_mismatch", str(folder)]) == 1
    assert "error" in capsys.readouterr().err
