import numpy as np
import pytest

from aqunel import strong
from aqunel.powerup import signal_path_devices
from aqunel.wrdata import DataError

FREQUENCY = 24e9
LEVELS = (-30, -28, -26, -24, -22, -20)
SEGMENT = 1e-9
RAMP = 0.2e-9
WINDOW = 0.5e-9
NETS = sorted({net for device in signal_path_devices() for net in device.nets if net != "0"})


def schedule_text(start=-30, stop=-20, step=2, segment=SEGMENT, ramp=RAMP):
    return f"start_dbm {start}\nstop_dbm {stop}\nstep_db {step}\nsegment_s {segment:g}\nramp_s {ramp:g}\n"


def level_at(time):
    index = np.minimum(np.floor(time / SEGMENT).astype(int), len(LEVELS) - 1)
    return np.array(LEVELS, dtype=float)[index]


def emf(level):
    return np.sqrt(8 * 100 * 10 ** ((level - 30) / 10)) / 2


def write_case(folder, wrdata_writer, swings=None, drop=(), stop=None, schedule=None):
    """A made-up record: every net at 0.5 V, the supply at 1.0 V, and the given nets swinging.

    ``swings`` maps a net to (dc, amplitude per level), a tone at each level on top of its dc.
    The levels hold exactly over each segment, with no ramp, so a peak is known exactly.
    """
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, SEGMENT * len(LEVELS) * 32 * FREQUENCY + 1) / (32 * FREQUENCY)
    if stop is not None:
        time = time[time <= stop]
    level = level_at(time)
    tone = np.sin(2 * np.pi * FREQUENCY * time)
    columns = {"v(src_p)": emf(level) * tone, "v(src_n)": -emf(level) * tone}
    for net in NETS:
        columns[f"v({net})"] = np.full_like(time, 1.0 if net == "vdd" else 0.5)
    for net, (dc, amplitude) in (swings or {}).items():
        columns[f"v({net})"] = dc + amplitude(level) * tone
    for name in drop:
        del columns[name]
    wrdata_writer(folder / "strong.txt", "time", time, list(columns.items()))
    (folder / "schedule.txt").write_text(schedule or schedule_text())
    return folder


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


# Q4P's collector over a 0.5 V emitter: its vce peaks at 1.0 + amplitude
def q4_collector(crossing_dbm):
    slope = 0.06
    return {"xdut.xback.col2_p": (1.5, lambda level: 0.6 + slope * (level - crossing_dbm))}


# col1_p idles at 1.0 V, so the clamp across the collectors stays 0.5 V under Q2N
def q2_collector(crossing_dbm):
    slope = 0.05
    return {"xdut.xfront.col1_n": (1.5, lambda level: 0.6 + slope * (level - crossing_dbm)),
            "xdut.xfront.col1_p": (1.0, lambda level: 0.0)}


def test_known_crossing_is_recovered(tmp_path, wrdata_writer):
    folder = write_case(tmp_path, wrdata_writer, q4_collector(-21.3))
    lines = strong.post_strong(folder, window=WINDOW)
    values = figures(lines)
    assert values["limit_reached"] == 1
    assert values["absolute_max_input_dbm"] == pytest.approx(-21.3, abs=0.01)
    assert "absolute_max_input_dbm set by stage2.Q4P vce at its 1.6 V limit, between -22 and -20 dBm" in lines
    # margin at -22 dBm: 1.6 - (1.0 + 0.6 - 0.06 * 0.7)
    assert values["margin_m22_v"] == pytest.approx(0.042, abs=1e-4)
    assert "margin_m22_v at stage2.Q4P vce, peak 1.558 V, limit 1.6 V" in lines
    # every other pair idles at 0 V, or 0.5 V against the 1.0 V supply
    assert values["margin_m30_v"] == pytest.approx(1.6 - (1.0 + 0.6 - 0.06 * 8.7), abs=1e-4)

    rows = (folder / "strong.csv").read_text().splitlines()
    assert rows[0] == "device,quantity,level_dbm,peak_v,limit_v,margin_v"
    assert len(rows) == 1 + len(LEVELS) * (10 * 3 + 6 * 6)
    assert "stage2.Q4P,vce,-20,1.6780,1.6,-0.0780" in rows


@pytest.mark.parametrize("q4_dbm, q2_dbm", [(-21.3, -25.5), (-25.5, -21.3)])
def test_first_of_two_crossings_wins(tmp_path, wrdata_writer, q4_dbm, q2_dbm):
    folder = write_case(tmp_path, wrdata_writer, {**q4_collector(q4_dbm), **q2_collector(q2_dbm)})
    lines = strong.post_strong(folder, window=WINDOW)
    values = figures(lines)
    first = "stage2.Q4P" if q4_dbm < q2_dbm else "stage1.Q2N"
    assert values["absolute_max_input_dbm"] == pytest.approx(min(q4_dbm, q2_dbm), abs=0.01)
    assert any(line.startswith(f"absolute_max_input_dbm set by {first} vce") for line in lines)
    assert any(line.startswith(f"margin_m24_v at {first} vce") for line in lines)


def test_no_crossing_is_said_plainly(tmp_path, wrdata_writer):
    folder = write_case(tmp_path, wrdata_writer, q4_collector(-15))
    lines = strong.post_strong(folder, window=WINDOW)
    values = figures(lines)
    assert values["limit_reached"] == 0
    assert values["absolute_max_input_above_dbm"] == -20
    assert "absolute_max_input_dbm" not in values
    assert "no device reaches its limit up to -20 dBm, so the absolute maximum input lies above the run" in lines


def test_limit_at_the_lowest_level_fails(tmp_path, wrdata_writer):
    folder = write_case(tmp_path, wrdata_writer, q4_collector(-32))
    with pytest.raises(DataError, match="already at the lowest level, -30 dBm"):
        strong.post_strong(folder, window=WINDOW)


def test_missing_net_fails(tmp_path, wrdata_writer):
    folder = write_case(tmp_path, wrdata_writer, drop=("v(xdut.xback.xs2.mid_p)",))
    with pytest.raises(DataError, match="xs2.mid_p"):
        strong.post_strong(folder, window=WINDOW)


def test_truncated_record_fails(tmp_path, wrdata_writer):
    folder = write_case(tmp_path, wrdata_writer, stop=5.5e-9)
    with pytest.raises(DataError, match="before the last level ends"):
        strong.post_strong(folder, window=WINDOW)


def test_source_off_its_level_fails(tmp_path, wrdata_writer):
    folder = write_case(tmp_path, wrdata_writer, schedule=schedule_text(start=-31, stop=-21))
    with pytest.raises(DataError, match="the schedule says -31 dBm"):
        strong.post_strong(folder, window=WINDOW)


@pytest.mark.parametrize("text, message", [
    (schedule_text().replace("step_db 2\n", ""), "no step_db"),
    (schedule_text().replace("step_db 2", "step_db two"), "'two' is not a number"),
    (schedule_text() + "level -10\n", "line 6"),
])
def test_garbled_schedule_fails(tmp_path, wrdata_writer, text, message):
    folder = write_case(tmp_path, wrdata_writer, schedule=text)
    with pytest.raises(DataError, match=message):
        strong.post_strong(folder, window=WINDOW)


def test_command_exits_nonzero_on_a_bad_folder(tmp_path, capsys):
    assert strong.main([str(tmp_path)]) == 1
    assert "schedule.txt" in capsys.readouterr().err
