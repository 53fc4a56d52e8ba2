"""Terminal voltages of every transistor through a power-up, against the kit's safe operating limits.

The limits are the ones the SG13G2 model cards carry: vce_max 1.6 V, vbe_max 1.6 V and vbc_max
5.1 V for npn13G2, and VGS/VGD/VGB/VDS_MAX 3.0 V with VDB/VSB_MAX 1.6 V for the sg13_hv devices.
"""

from dataclasses import dataclass

import numpy as np

from .wrdata import DataError, read_wrdata

GROUND = "0"

HBT_LIMITS = {"vce": 1.6, "vbe": 1.6, "vbc": 5.1}
HV_MOS_LIMITS = {"vds": 3.0, "vgs": 3.0, "vgd": 3.0, "vgb": 3.0, "vdb": 1.6, "vsb": 1.6}
SIGNAL_PATH = ("stage1.", "stage2.", "agc.")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "npn" (c, b, e) or "mos" (d, g, s, b)
    nets: tuple


def _half(prefix, suffix):
    return f"{prefix}_{suffix}"


def devices():
    """Every transistor of the LNA with its terminal nets, as the deck names them."""
    table = []
    for side in ("p", "n"):
        table += [
            Device(f"stage1.Q2{side.upper()}", "npn", (f"xdut.xfront.col1_{side}", f"xdut.xfront.xs1.cas_{side}", f"xdut.xfront.xs1.mid_{side}")),
            Device(f"stage1.Q1{side.upper()}", "npn", (f"xdut.xfront.xs1.mid_{side}", f"xdut.xfront.xs1.base_{side}", f"xdut.xfront.emit1_{side}")),
            Device(f"stage1.QCL{side.upper()}", "npn", (f"xdut.xfront.col1_{side}", f"xdut.xfront.col1_{side}",
                                                          f"xdut.xfront.col1_{'n' if side == 'p' else 'p'}")),
            Device(f"stage2.Q4{side.upper()}", "npn", (f"xdut.xback.col2_{side}", f"xdut.xback.xs2.cas_{side}", f"xdut.xback.xs2.mid_{side}")),
            Device(f"stage2.Q3{side.upper()}", "npn", (f"xdut.xback.xs2.mid_{side}", f"xdut.xback.xs2.base_{side}", f"xdut.xback.xs2.ee_{side}")),
        ]
    for segment in (1, 2, 3):
        gate = f"xdut.xback.xagc.g{segment}"
        table += [
            Device(f"agc.M{segment}P", "mos", ("xdut.xback.col2_p", gate, "xdut.xback.col2_n", "vdd")),
            Device(f"agc.M{segment}N", "mos", ("xdut.xback.col2_n", gate, "xdut.xback.col2_p", "vdd")),
        ]
    bias = "xdut.xbias."
    table += [
        Device("bias.Qref", "npn", ("iref", bias + "bref", bias + "eref")),
        Device("bias.Qcas", "npn", (bias + "ncol", bias + "bcas", GROUND)),
        Device("bias.Qcopy", "npn", (bias + "ccopy", bias + "bcopy", bias + "ecopy")),
        Device("bias.Qref2", "npn", (bias + "cref2", bias + "bref2", bias + "eref2")),
        Device("bias.Mcas", "mos", (bias + "ncol", bias + "ncol", "xdut.vcas", "xdut.vcas")),
        Device("bias.Mcx", "mos", (bias + "ncopy", "xdut.vcas", bias + "ccopy", GROUND)),
        Device("bias.Mcx2", "mos", (bias + "iref2", "xdut.vcas", bias + "cref2", GROUND)),
        Device("bias.Mdiode", "mos", (bias + "pgate", bias + "pgate", "vdd", "vdd")),
        Device("bias.Mout", "mos", ("xdut.vbias", bias + "pgate", "vdd", "vdd")),
        Device("bias.Mbuf", "mos", (bias + "pgate", "iref", bias + "nsrc", GROUND)),
        Device("bias.Mclamp", "mos", (GROUND, "xdut.vbias", "iref", "iref")),
        Device("bias.Mpa", "mos", (bias + "ncopy", bias + "ncopy", "vdd", "vdd")),
        Device("bias.Mpb", "mos", (bias + "iref2", bias + "ncopy", "vdd", "vdd")),
        Device("bias.Mdiode2", "mos", (bias + "pgate2", bias + "pgate2", "vdd", "vdd")),
        Device("bias.Mout2", "mos", ("xdut.vbias2", bias + "pgate2", "vdd", "vdd")),
        Device("bias.Mbuf2", "mos", (bias + "pgate2", bias + "iref2", bias + "nsrc2", GROUND)),
    ]
    return table


def _pairs(device):
    if device.kind == "npn":
        collector, base, emitter = device.nets
        return {"vce": (collector, emitter), "vbe": (base, emitter), "vbc": (base, collector)}, HBT_LIMITS
    drain, gate, source, bulk = device.nets
    pairs = {"vds": (drain, source), "vgs": (gate, source), "vgd": (gate, drain), "vgb": (gate, bulk),
             "vdb": (drain, bulk), "vsb": (source, bulk)}
    return pairs, HV_MOS_LIMITS


def signal_path_devices():
    """The devices that a tone at the input reaches: Q1 to Q4 and the clamp of both halves, and the AGC."""
    return [device for device in devices() if device.name.startswith(SIGNAL_PATH)]


def terminal_voltages(table, table_devices=None):
    """(device, quantity, waveform, limit) of every terminal pair, from a wrdata table of net voltages."""
    time = table.scale

    def net(name):
        if name == GROUND:
            return np.zeros_like(time)
        return table.first_of((f"v({name})",), is_complex=False)

    for device in devices() if table_devices is None else table_devices:
        pairs, limits = _pairs(device)
        for quantity, (plus, minus) in pairs.items():
            yield device.name, quantity, net(plus) - net(minus), limits[quantity]


def peak_voltages(path):
    """Largest |V| of each terminal pair of each device and its time: a list of rows."""
    table = read_wrdata(path, scale="time")
    time = table.scale
    rows = []
    for name, quantity, wave, _ in terminal_voltages(table):
        index = int(np.argmax(np.abs(wave)))
        rows.append((name, quantity, float(abs(wave[index])), float(time[index])))
    if not rows:
        raise DataError(f"{path}: no device voltages")
    return rows
