import numpy as np
import pytest

from aqunel import post
from aqunel.powerup import devices, peak_voltages
from aqunel.wrdata import DataError

NETS = sorted({net for device in devices() for net in device.nets if net != "0"})


def terminal_waves(time, overrides):
    """Every net at 0.5 V, except those given as waveforms."""
    return [(f"v({net})", overrides.get(net, np.full_like(time, 0.5))) for net in NETS]


def write_case(folder, wrdata_writer, overrides, supply=10e-3):
    time = np.linspace(0, 4e-6, 401)
    columns = [("vdd_current", np.full_like(time, supply))] + terminal_waves(time, overrides(time))
    folder.mkdir(parents=True, exist_ok=True)
    wrdata_writer(folder / "terminals.txt", "time", time, columns)
    return folder


def peaks_by(rows, name, quantity):
    return next(row for row in rows if row[0] == name and row[1] == quantity)


@pytest.mark.parametrize("first, second", [(1.9, 1.2), (1.2, 1.9)])
def test_worst_collector_is_found_either_way(tmp_path, wrdata_writer, first, second):
    def overrides(time):
        pulse = np.where((time > 1e-6) & (time < 1.1e-6), 1.0, 0.0)
        return {"xdut.xbias.ncol": 0.5 + (first - 0.5) * pulse, "xdut.xbias.ccopy": 0.5 + (second - 0.5) * pulse}

    folder = write_case(tmp_path, wrdata_writer, overrides)
    rows = peak_voltages(folder / "terminals.txt")
    assert peaks_by(rows, "bias.Qcas", "vce")[2] == pytest.approx(first, abs=1e-6)
    assert peaks_by(rows, "bias.Qcopy", "vce")[2] == pytest.approx(second - 0.5, abs=1e-6)
    assert peaks_by(rows, "bias.Qcas", "vce")[3] == pytest.approx(1.05e-6, abs=0.06e-6)

    lines = post.post_power_up(folder)
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(values["peak_vce_v"]) == pytest.approx(max(first, second - 0.5), abs=1e-6)
    assert "over_limit_count" not in values
    worst = "bias.Qcas" if first > second - 0.5 else "bias.Qcopy"
    assert f"peak_vce_v at {worst}," in "\n".join(lines)
    assert float(values["final_supply_ma"]) == pytest.approx(10.0)


def test_missing_net_fails(tmp_path, wrdata_writer):
    time = np.linspace(0, 4e-6, 11)
    columns = [(name, wave) for name, wave in terminal_waves(time, {}) if name != "v(xdut.xbias.ncol)"]
    wrdata_writer(tmp_path / "terminals.txt", "time", time, columns)
    with pytest.raises(DataError, match="ncol"):
        peak_voltages(tmp_path / "terminals.txt")
