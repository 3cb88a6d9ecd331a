"""ngspice runs of the front-end's netlist for the sizing study, outside signoff.

Each run is one deck at one case: a corner of the specification or a crossing
of the supply and temperature ranges.  The deck loads the kit's corner
libraries as signoff does, includes the netlist, and prints figures as
"name = value"; `run` returns them and fails on an ngspice error or on a
figure that was asked for and not printed.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .devices import SimulationError, SizingError

KIT = "ihp-sg13g2"


@dataclass(frozen=True)
class Case:
    name: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float


# the specification's corners
CORNERS = {
    "tt": Case("tt", "tt", "typ", "typ", 27, 1.2),
    "ss_cold": Case("ss_cold", "ss", "wcs", "wcs", 0, 1.2),
    "ss_hot": Case("ss_hot", "ss", "wcs", "wcs", 85, 1.2),
    "ff_cold": Case("ff_cold", "ff", "bcs", "bcs", 0, 1.2),
    "ff_hot": Case("ff_hot", "ff", "bcs", "bcs", 85, 1.2),
    "sf": Case("sf", "sf", "typ", "typ", 27, 1.2),
    "fs": Case("fs", "fs", "typ", "typ", 27, 1.2),
}

# crossings of the ranges, run once outside signoff
CROSSINGS = {
    "ss_cold_1v14": Case("ss_cold_1v14", "ss", "wcs", "wcs", 0, 1.14),
    "ff_hot_1v14": Case("ff_hot_1v14", "ff", "bcs", "bcs", 85, 1.14),
    "ss_cold_1v26": Case("ss_cold_1v26", "ss", "wcs", "wcs", 0, 1.26),
    "ff_hot_1v26": Case("ff_hot_1v26", "ff", "bcs", "bcs", 85, 1.26),
    "ss_bcs": Case("ss_bcs", "ss", "bcs", "bcs", 27, 1.2),
    "ff_wcs": Case("ff_wcs", "ff", "wcs", "wcs", 27, 1.2),
}

CASES = {**CORNERS, **CROSSINGS}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]@#-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def case(name):
    if name not in CASES:
        raise SizingError(f"unknown case '{name}', known cases: {', '.join(CASES)}")
    return CASES[name]


def models(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit's ngspice models cannot be found")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise SizingError(f"{KIT} has no ngspice models under {root}")
    return folder


def header(name, pdk_root=None):
    """Model libraries, temperature and supply of one case, as signoff writes them."""
    c = case(name)
    lib = models(pdk_root) / "models"
    return (f"* {c.name}: mos {c.process}, res {c.res}, cap {c.cap}, {c.temp:g} C, {c.vdd:g} V\n"
            f".lib {lib / 'cornerMOSlv.lib'} mos_{c.process}\n"
            f".lib {lib / 'cornerRES.lib'} res_{c.res}\n"
            f".lib {lib / 'cornerCAP.lib'} cap_{c.cap}\n"
            f".temp {c.temp:g}\n"
            f".param vdd={c.vdd:g}\n")


def parse(text):
    """Every 'name = value' line of ngspice's output, names in lower case."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def run(deck, folder, expect=(), timeout=600, pdk_root=None):
    """Run one deck in `folder` and return its figures; every name in `expect` must be among them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = models(pdk_root) / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    if pdk_root:
        environment["PDK_ROOT"] = str(pdk_root)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder.name}") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode:
        raise SimulationError(f"ngspice stopped with exit code {done.returncode} in {folder.name}:\n{output[-2000:]}")
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SimulationError(f"ngspice reported an error in {folder.name}: {errors[0]}")
    figures = parse(output)
    missing = [name for name in expect if name.lower() not in figures]
    if missing:
        raise SimulationError(f"{folder.name} printed no {', '.join(missing)}:\n{output[-2000:]}")
    return figures
