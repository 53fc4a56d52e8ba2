import pytest

from aqunel import backoff, runner


def rows_with(lossless):
    return [{"length_um": 1000 + 100 * index, "nf_db": 4.0 - 0.1 * index, "nf_lossless_db": value}
            for index, value in enumerate(lossless)]


@pytest.mark.parametrize("lossless, expected", [([1.5, 1.7, 1.9], 1000), ([1.9, 1.7, 1.5], 1200)])
def test_nfmin_length_is_the_least_lossless_nf(lossless, expected):
    rows = rows_with(lossless)
    best, picked = backoff.mark(rows, 1100)
    assert best["length_um"] == expected
    assert picked["mark"] == "chosen"
    assert [row["mark"] for row in rows].count("nfmin") == 1


def test_chosen_length_must_be_on_the_sweep():
    with pytest.raises(runner.RunError):
        backoff.mark(rows_with([1.5, 1.7, 1.9]), 1150)


def test_chosen_length_read_from_the_top_level(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt aqunel rfin_p rfin_n\n+ len1=1450u q1=7\n.ends\n")
    assert backoff.chosen_length_um(top) == 1450
    top.write_text(".subckt aqunel rfin_p rfin_n\n.ends\n")
    with pytest.raises(runner.RunError):
        backoff.chosen_length_um(top)


def test_swept_parameters_follow_the_deck_defaults(tmp_path, monkeypatch):
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    for name in runner.NETLISTS:
        (netlists / f"{name}.spice").write_text(f".subckt {name} a\n.ends\n")
    monkeypatch.setattr(runner, "netlist_files", lambda: [netlists / f"{name}.spice" for name in runner.NETLISTS])
    monkeypatch.setattr(runner, "pdk_root", lambda: tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param len1=1600u\nr1 a 0 1k\n.end\n")
    text = runner.deck_text(deck, runner.Corner("tt", "tt", 1.8, 27), {"len1": "1200u"})
    assert text.index(".param len1=1600u") < text.index(".param len1=1200u") < text.rindex(".end")
    assert text.splitlines()[0] == "title"


def test_deck_without_end_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "netlist_files", lambda: [])
    monkeypatch.setattr(runner, "pdk_root", lambda: tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n")
    with pytest.raises(runner.RunError):
        runner.deck_text(deck, runner.Corner("tt", "tt", 1.8, 27))


def test_corners_come_from_the_locked_limits():
    corners = runner.corners()
    assert set(corners) == {"tt", "slow_hot", "slow_cold", "fast_cold"}
    assert corners["slow_hot"].hbt == "wcs" and corners["fast_cold"].vdd == 1.89
