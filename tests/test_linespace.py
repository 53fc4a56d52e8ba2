"""The wide-line space check on small layouts whose answer is known, and on inputs it can't read."""

import klayout.db as kdb
import pytest

from aqunel import linespace
from aqunel.linespace import LineSpaceError, Rule, cell_markers, kit_rules

METAL1, METAL2 = 8, 10


def write_gds(path, boxes, top="t", child=None):
    """Boxes as (layer, x1, y1, x2, y2) in um in the top cell; child boxes go into a placed subcell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, *corners in boxes:
        cell.shapes(layout.layer(layer, 0)).insert(kdb.DBox(*corners))
    if child:
        sub = layout.create_cell("sub")
        for layer, *corners in child:
            sub.shapes(layout.layer(layer, 0)).insert(kdb.DBox(*corners))
        cell.insert(kdb.DCellInstArray(sub.cell_index(), kdb.DTrans(kdb.DVector(50.0, 0.0))))
    layout.write(str(path))
    return path


def count(path, name, top="t"):
    return len(cell_markers(path, kit_rules(), top)[name])


def test_kit_values_are_read_in_their_places():
    rules = {rule.name: rule for rule in kit_rules()}
    assert rules["M1.e"] == Rule("M1.e", METAL1, 0.3, 1.0, 0.22)
    assert rules["M2.e"] == Rule("M2.e", METAL2, 0.39, 1.0, 0.24)
    assert rules["M5.e"].layer == 67
    assert (rules["M1.f"].width, rules["M1.f"].run, rules["M1.f"].space) == (10.0, 10.0, 0.6)
    assert sorted(rules) == sorted(f"M{level}.{letter}" for level in range(1, 6) for letter in "ef")


# two wide Metal1 lines, as stage1's base stack beside its tap ring: the kit's deck marks neither
@pytest.mark.parametrize("space, markers", [(0.2, 1), (0.215, 1), (0.22, 0), (0.4, 0)])
def test_space_beside_a_wide_line(tmp_path, space, markers):
    gds = write_gds(tmp_path / "t.gds", [(METAL1, 0, 0, 3.1, 4.2), (METAL1, 3.1 + space, 0, 3.6 + space, 4.2)])
    found = cell_markers(gds, kit_rules(), "t")["M1.e"]
    assert len(found) == markers
    if markers:
        assert found[0].space == pytest.approx(space)
        assert (found[0].x, found[0].y) == pytest.approx((3.1 + space / 2, 2.1), abs=1e-3)


@pytest.mark.parametrize("order", ["wide first", "wide second"])
def test_either_line_may_be_the_wide_one(tmp_path, order):
    wide, narrow = (METAL1, 0, 0, 3.0, 4.0), (METAL1, 3.2, 0, 3.45, 4.0)
    if order == "wide second":
        wide, narrow = (METAL1, 0.25 + 0.2, 0, 3.45, 4.0), (METAL1, 0, 0, 0.25, 4.0)
    gds = write_gds(tmp_path / "t.gds", [wide, narrow])
    assert count(gds, "M1.e") == 1


def test_two_narrow_lines_need_only_the_plain_space(tmp_path):
    # 0.3 um is not wider than 0.3 um
    gds = write_gds(tmp_path / "t.gds", [(METAL1, 0, 0, 0.3, 4.0), (METAL1, 0.5, 0, 0.8, 4.0)])
    assert count(gds, "M1.e") == 0
    gds = write_gds(tmp_path / "u.gds", [(METAL1, 0, 0, 0.31, 4.0), (METAL1, 0.51, 0, 0.8, 4.0)])
    assert count(gds, "M1.e") == 1


@pytest.mark.parametrize("run, markers", [(0.9, 0), (1.0, 0), (1.2, 1), (4.0, 1)])
def test_only_a_run_longer_than_the_rule_counts(tmp_path, run, markers):
    gds = write_gds(tmp_path / "t.gds", [(METAL1, 0, 0, 3.0, 6.0), (METAL1, 3.2, 0, 3.7, run)])
    assert count(gds, "M1.e") == markers


def test_a_run_along_a_wide_line_short_of_the_rule_does_not_count(tmp_path):
    # a wide foot under a long narrow line: their run is long, but only 0.8 um of it is wide
    gds = write_gds(tmp_path / "t.gds", [(METAL1, 0, 0, 0.2, 6.0), (METAL1, 0, 6.0, 0.8, 6.8),
                                         (METAL1, 0.4, 0, 0.6, 5.8)])
    assert count(gds, "M1.e") == 0


def test_a_notch_in_one_polygon_counts(tmp_path):
    gds = write_gds(tmp_path / "t.gds", [(METAL1, 0, 0, 3.0, 4.0), (METAL1, 3.2, -1.0, 3.7, 4.0),
                                         (METAL1, 0, -1.0, 3.7, -0.5)])
    assert count(gds, "M1.e") == 1


def test_metal2_takes_its_own_values(tmp_path):
    # bias's base strap under the npn13G2 emitter plate: 0.235 um over 1.85 um
    boxes = [(METAL2, 0, 0, 2.6, 0.88), (METAL2, 0, 0.88 + 0.235, 1.85, 0.88 + 0.235 + 1.555)]
    gds = write_gds(tmp_path / "t.gds", boxes)
    assert count(gds, "M2.e") == 1
    assert count(gds, "M1.e") == 0
    clear = [(METAL2, 0, 0, 2.6, 0.875)] + boxes[1:]
    assert count(write_gds(tmp_path / "u.gds", clear), "M2.e") == 0
    # the same shapes on Metal1, whose space is 0.22 um, pass
    on_metal1 = [(METAL1, *box[1:]) for box in boxes]
    assert count(write_gds(tmp_path / "v.gds", on_metal1), "M1.e") == 0


def test_very_wide_lines_take_the_f_rule(tmp_path):
    gds = write_gds(tmp_path / "t.gds", [(METAL1, 0, 0, 12.0, 12.0), (METAL1, 12.5, 0, 13.0, 12.0)])
    found = cell_markers(gds, kit_rules(), "t")
    assert (len(found["M1.f"]), len(found["M1.e"])) == (1, 0)


def test_shapes_of_subcells_are_read(tmp_path):
    gds = write_gds(tmp_path / "t.gds", [(METAL1, 50.0 + 3.3, 0, 50.0 + 3.8, 4.0)],
                    child=[(METAL1, 0, 0, 3.1, 4.0)])
    assert count(gds, "M1.e") == 1


def test_command_exits_1_on_a_marker_and_0_without(tmp_path, capsys):
    bad = write_gds(tmp_path / "bad.gds", [(METAL1, 0, 0, 3.1, 4.2), (METAL1, 3.3, 0, 3.8, 4.2)], top="bad")
    good = write_gds(tmp_path / "good.gds", [(METAL1, 0, 0, 3.1, 4.2), (METAL1, 3.32, 0, 3.8, 4.2)], top="good")
    assert linespace.main([str(good)]) == 0
    assert linespace.main([str(good), str(bad)]) == 1
    out = capsys.readouterr().out
    assert "bad/M1.e: 1 at (3.2, 2.1) 0.2 um apart" in out
    assert "good/M1.e: 0" in out
    assert "1 markers on 2 cells" in out


@pytest.mark.parametrize("case", ["missing", "garbled", "empty", "no top cell"])
def test_an_input_it_cant_read_fails(tmp_path, capsys, case):
    path = tmp_path / "cell.gds"
    if case == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    elif case == "empty":
        path.write_bytes(b"")
    elif case == "no top cell":
        write_gds(path, [(METAL1, 0, 0, 1, 1)], top="other")
    assert linespace.main([str(path)]) == 2
    assert "aqunel.linespace: error:" in capsys.readouterr().err


def test_missing_rule_values_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LineSpaceError, match="drc_rules"):
        kit_rules()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LineSpaceError, match="PDK_ROOT"):
        kit_rules()
    rule_file = tmp_path / linespace.RULE_FILE
    rule_file.parent.mkdir(parents=True)
    rule_file.write_text('{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3}}')
    with pytest.raises(LineSpaceError, match="M1_e"):
        kit_rules(tmp_path)
