"""ngspice runs for the make targets: one folder and one thread a run."""

import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "aqunel.limits.toml"
NETLISTS = ("stage1", "stage2", "agc", "bias")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|cannot open", re.I | re.M)


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(path=LIMITS):
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    return {entry["name"]: Corner(**{key: entry[key] for key in Corner.__dataclass_fields__ if key in entry})
            for entry in table["corner"]}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise RunError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root)


def header(corner):
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{diode}")]
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines)


def spiceinit():
    osdi = sorted((pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]) + "\n"


def netlist_files(folder=ROOT / "build" / "netlist"):
    files = [Path(folder) / f"{name}.spice" for name in NETLISTS]
    if missing := [str(path) for path in files if not path.is_file()]:
        raise RunError(f"netlist missing, run make netlist first: {', '.join(missing)}")
    return files


def deck_text(bench, corner, params=None):
    """The bench with models, cells and parameters in front of its own lines."""
    text = Path(bench).read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    lines = [title, header(corner), *(f".include {path}" for path in netlist_files())]
    # the last .param wins, so the sweep's values go after the deck's own defaults
    end = re.search(r"^\.end\s*\Z", body, re.M | re.I)
    if not end:
        raise RunError(f"{bench}: no .end on the last line")
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    return "\n".join(lines) + "\n" + body[:end.start()] + extra + body[end.start():]


def run(bench, corner, folder, params=None):
    """Run one deck in its own folder and return that folder. A failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / "deck.sp"
    deck.write_text(deck_text(bench, corner, params))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise RunError(f"ngspice failed in {folder}: {found[0] if found else f'exit code {done.returncode}'}")
    return folder


def run_many(jobs, workers=None):
    """jobs: (bench, corner, folder, params) tuples, run side by side."""
    workers = workers or max(1, min(6, (os.cpu_count() or 2) - 1))
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
