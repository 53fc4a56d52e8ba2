import numpy as np
import pytest

from aqunel import post
from aqunel.corners import CornersError, power_up_peaks, write_table
from aqunel.powerup import HBT_LIMITS, devices, peak_voltages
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
    assert peaks_by(rows, "bias.Qcas", "vce")[3] == HBT_LIMITS["vce"]

    lines = post.post_power_up(folder)
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(values["peak_vce_v"]) == pytest.approx(max(first, second - 0.5), abs=1e-6)
    assert float(values["over_limit_count"]) >= 1
    assert float(values["final_supply_ma"]) == pytest.approx(10.0)


def test_missing_net_fails(tmp_path, wrdata_writer):
    time = np.linspace(0, 4e-6, 11)
    columns = [(name, wave) for name, wave in terminal_waves(time, {}) if name != "v(xdut.xbias.ncol)"]
    wrdata_writer(tmp_path / "terminals.txt", "time", time, columns)
    with pytest.raises(DataError, match="ncol"):
        peak_voltages(tmp_path / "terminals.txt")


def test_power_up_table_takes_the_least_margin(tmp_path, wrdata_writer):
    cases = {"fast_cold_ref_0.0_vdd_1.89": 1.9, "fast_cold_ref_1.0_vdd_1.89": 1.2,
             "slow_cold_ref_0.0_vdd_1.89": 1.0, "slow_cold_ref_1.0_vdd_1.89": 1.5}
    for case, peak in cases.items():
        folder = write_case(tmp_path / "spec" / "power_up" / case, wrdata_writer,
                            lambda time, peak=peak: {"xdut.xbias.ncol": np.full_like(time, peak)})
        post.post_power_up(folder)
    found = power_up_peaks(tmp_path)
    write_table(tmp_path, [], found)
    table = (tmp_path / "table.md").read_text()
    # ncol is also the source of the vcas diode, whose source-to-bulk limit is 1.6 V as well
    assert "| fast_cold_ref_0.0_vdd_1.89 | 10.00 | -0.300 | bias.Qcas vce | bias.Qcas vce 1.90 V, bias.Mcas vsb 1.90 V |" in table
    assert "| slow_cold_ref_0.0_vdd_1.89 | 10.00 | 0.600 | bias.Qcas vce | none |" in table


def test_power_up_table_needs_every_case(tmp_path, wrdata_writer):
    folder = write_case(tmp_path / "spec" / "power_up" / "fast_cold_ref_0.0_vdd_1.89", wrdata_writer, lambda time: {})
    post.post_power_up(folder)
    with pytest.raises(CornersError, match="1 power-up cases found"):
        power_up_peaks(tmp_path)
