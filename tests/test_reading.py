import numpy as np
import pytest

from aqunel import DataError, find_settings, read_ac_setting, read_noise, read_wrdata
from aqunel.sparams import PORTS

from conftest import GRID


@pytest.fixture
def reference_s(balanced, make_two_port):
    # deliberately asymmetric
    dd = make_two_port(s11=0.1 + 0.05j, s21=2.0 - 1.0j, s12=0.01j, s22=-0.2)
    cc = make_two_port(s11=0.6, s21=0.3j, s12=0.02, s22=0.4 - 0.1j)
    s = balanced(dd, cc)
    s[:, 2, 1] += 0.03
    return s


def test_round_trip(tmp_path, ac_setting, reference_s):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    network = read_ac_setting(folder, "agc0")
    assert np.allclose(network.s, reference_s, atol=1e-7)
    assert np.allclose(network.f, GRID)


def test_columns_read_by_name(tmp_path, ac_setting, reference_s):
    shuffled = ("out_n", "in_p", "out_p", "in_n")
    ac_setting(tmp_path / "plain", "agc0", reference_s)
    ac_setting(tmp_path / "shuffled", "agc0", reference_s, order=shuffled)
    header = (tmp_path / "shuffled" / "ac_agc0_in_p.txt").read_text().split()[:3]
    assert header == ["frequency", "v(out_n)", "v(out_n)"]

    plain = read_ac_setting(tmp_path / "plain", "agc0")
    swapped = read_ac_setting(tmp_path / "shuffled", "agc0")
    assert np.array_equal(plain.s, swapped.s)


def test_extra_columns_are_ignored(tmp_path, ac_setting, wrdata_writer, reference_s):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    path = folder / "ac_agc0_out_p.txt"
    table = read_wrdata(path)
    columns = [("v(bias)", np.ones(len(GRID)) * (1 + 0j))]
    columns += [(f"v({port})", table.vector(f"v({port})")) for port in PORTS]
    wrdata_writer(path, "frequency", GRID, columns)
    assert np.allclose(read_ac_setting(folder, "agc0").s, reference_s, atol=1e-7)


def test_missing_vector_is_refused(tmp_path, ac_setting, wrdata_writer, reference_s):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    path = folder / "ac_agc0_in_n.txt"
    table = read_wrdata(path)
    columns = [(f"v({port})", table.vector(f"v({port})")) for port in PORTS if port != "out_n"]
    wrdata_writer(path, "frequency", GRID, columns)
    with pytest.raises(DataError, match=r"ac_agc0_in_n\.txt.*v\(out_n\)"):
        read_ac_setting(folder, "agc0")


def test_real_vector_in_ac_file_is_refused(tmp_path, ac_setting, wrdata_writer, reference_s):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    path = folder / "ac_agc0_out_n.txt"
    table = read_wrdata(path)
    columns = [(f"v({port})", table.vector(f"v({port})")) for port in PORTS]
    columns[0] = ("v(in_p)", columns[0][1].real)
    wrdata_writer(path, "frequency", GRID, columns)
    with pytest.raises(DataError, match=r"ac_agc0_out_n\.txt.*real"):
        read_ac_setting(folder, "agc0")


def _edit_line(path, number, edit):
    """Rewrite line ``number`` (1-based) of a file through ``edit(fields) -> fields``."""
    lines = path.read_text().splitlines()
    lines[number - 1] = " " + " ".join(edit(lines[number - 1].split()))
    path.write_text("\n".join(lines) + "\n")


def _set_field(index, text):
    def edit(fields):
        fields[index] = text
        return fields

    return edit


def test_truncated_row(tmp_path, ac_setting, reference_s):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    path = folder / "ac_agc0_out_p.txt"
    _edit_line(path, 6, lambda fields: fields[:-2])
    with pytest.raises(DataError, match=r"ac_agc0_out_p\.txt: line 6 has 7 fields, the header has 9"):
        read_ac_setting(folder, "agc0")


def test_truncated_last_row(tmp_path, ac_setting, reference_s):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    path = folder / "ac_agc0_in_p.txt"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(DataError, match=r"ac_agc0_in_p\.txt: line 120 has"):
        read_ac_setting(folder, "agc0")


def test_garbled_value(tmp_path, ac_setting, reference_s):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    path = folder / "ac_agc0_in_n.txt"
    _edit_line(path, 4, _set_field(2, "oops"))
    with pytest.raises(DataError, match=r"ac_agc0_in_n\.txt: line 4: 'oops' is not a number"):
        read_ac_setting(folder, "agc0")


@pytest.mark.parametrize("value", ["nan", "inf", "-NaN"])
def test_non_finite_value(tmp_path, ac_setting, reference_s, value):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    path = folder / "ac_agc0_out_n.txt"
    _edit_line(path, 3, _set_field(4, value))
    with pytest.raises(DataError, match=r"ac_agc0_out_n\.txt: line 3: value .* is not finite"):
        read_ac_setting(folder, "agc0")


def test_empty_file(tmp_path, ac_setting, reference_s):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    (folder / "ac_agc0_out_p.txt").write_text("")
    with pytest.raises(DataError, match=r"ac_agc0_out_p\.txt: empty file"):
        read_ac_setting(folder, "agc0")


def test_header_only(tmp_path, ac_setting, reference_s):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    path = folder / "ac_agc0_out_p.txt"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(DataError, match=r"ac_agc0_out_p\.txt: header but no data rows"):
        read_ac_setting(folder, "agc0")


def test_missing_header(tmp_path, ac_setting, reference_s):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    path = folder / "ac_agc0_in_p.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(DataError, match=r"ac_agc0_in_p\.txt: no header line"):
        read_ac_setting(folder, "agc0")


def test_missing_file(tmp_path, ac_setting, reference_s):
    folder = ac_setting(tmp_path, "agc0", reference_s)
    (folder / "ac_agc0_in_n.txt").unlink()
    with pytest.raises(DataError, match=r"ac_agc0_in_n\.txt: file not found"):
        read_ac_setting(folder, "agc0")
    with pytest.raises(DataError, match=r"setting 'agc0' is incomplete.*ac_agc0_in_n\.txt"):
        find_settings(folder)


def test_mismatched_grids(tmp_path, ac_setting, reference_s):
    ac_setting(tmp_path / "shifted", "agc0", reference_s, frequency=GRID + 1e6)
    folder = ac_setting(tmp_path / "plain", "agc0", reference_s)
    (tmp_path / "shifted" / "ac_agc0_out_p.txt").replace(folder / "ac_agc0_out_p.txt")
    with pytest.raises(DataError, match=r"ac_agc0_out_p\.txt: frequency grid differs"):
        read_ac_setting(folder, "agc0")


def test_shorter_grid(tmp_path, ac_setting, reference_s):
    ac_setting(tmp_path / "short", "agc0", reference_s[:-3], frequency=GRID[:-3])
    folder = ac_setting(tmp_path / "plain", "agc0", reference_s)
    (tmp_path / "short" / "ac_agc0_out_n.txt").replace(folder / "ac_agc0_out_n.txt")
    with pytest.raises(DataError, match=r"ac_agc0_out_n\.txt: frequency grid differs"):
        read_ac_setting(folder, "agc0")


def test_repeated_scale_is_refused(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency inoise_spectrum frequency onoise_spectrum\n 1e9 1e-9 1e9 1e-10\n")
    with pytest.raises(DataError, match="wr_singlescale"):
        read_noise(path)


def test_settings_in_natural_order(tmp_path, ac_setting, reference_s):
    for setting in ("agc10", "agc2", "agc0"):
        ac_setting(tmp_path, setting, reference_s)
    (tmp_path / "ac_notes.txt").write_text("unrelated\n")
    assert find_settings(tmp_path) == ["agc0", "agc2", "agc10"]


def test_folder_without_ac_files(tmp_path):
    with pytest.raises(DataError, match="no ac_<setting>_<port>.txt files"):
        find_settings(tmp_path)
    with pytest.raises(DataError, match="not a folder"):
        find_settings(tmp_path / "absent")


def test_branch_current_names(tmp_path, wrdata_writer):
    path = tmp_path / "step.txt"
    wrdata_writer(path, "time", [0.0, 1e-9], [("vdd#branch", [1e-3, 2e-3])])
    table = read_wrdata(path)
    assert np.array_equal(table.vector("i(vdd)"), [1e-3, 2e-3])
    assert np.array_equal(table.vector("I(VDD)", is_complex=False), [1e-3, 2e-3])


@pytest.mark.parametrize("asked, ok", [("time", True), ("frequency", False)])
def test_scale_is_checked_when_asked(tmp_path, asked, ok):
    path = tmp_path / "tone.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 2\n")
    if ok:
        assert read_wrdata(path, scale=asked).scale_name == "time"
    else:
        with pytest.raises(DataError, match="expected 'frequency'"):
            read_wrdata(path, scale=asked)
