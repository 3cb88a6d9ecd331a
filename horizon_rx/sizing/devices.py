"""Per-width gm, gate capacitance and current of the kit's low-voltage MOS devices.

Each sweep runs ngspice on the kit models and reads the PSP operating point
of the device inside the kit subcircuit. The gate capacitance is the
intrinsic cgg plus both overlap capacitances (cgsol, cgdol); PSP reports the
overlaps apart from cgg, and fT uses the sum, as the model's own fug does.
PMOS values are magnitudes.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"

# library section and temperature in C
CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_cold": ("mos_ss", 0),
    "ss_hot": ("mos_ss", 85),
    "ff_cold": ("mos_ff", 0),
    "ff_hot": ("mos_ff", 85),
    "sf": ("mos_sf", 27),
    "fs": ("mos_fs", 27),
}

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

VDD = 1.2
VDS = 0.6
LENGTH_UM = 0.13
# 5 um fingers; one wide PMOS finger gives far too little current in the kit model
WIDTH_UM = 10.0
FINGERS = 2

START = 0.2
STOP = VDD
STEP = 0.01

OPERATING_POINT = ("gm", "cgg", "cgsol", "cgdol", "ids", "fug")


class SizingError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


@dataclass
class Sweep:
    """One device type at one corner; every array is indexed by gate bias."""

    device: str
    corner: str
    vgs: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    cgg: np.ndarray
    gm_id: np.ndarray
    ft: np.ndarray
    drain_current: np.ndarray
    fug: np.ndarray

    def at_current_density(self, density):
        """Every quantity interpolated at one current density in uA/um."""
        if not self.id[0] <= density <= self.id[-1]:
            raise SizingError(
                f"{self.device} at {self.corner} carries {self.id[0]:.3g} to {self.id[-1]:.3g} uA/um "
                f"over VGS {self.vgs[0]:g} to {self.vgs[-1]:g} V, not {density:g} uA/um")
        # id rises monotonically with VGS, so it can serve as the abscissa
        return {name: float(np.interp(density, self.id, getattr(self, name)))
                for name in ("vgs", "id", "gm", "cgg", "gm_id", "ft")}


def _check(kit, device, corner):
    if kit != KIT:
        raise SizingError(f"unknown kit '{kit}', the only known kit is {KIT}")
    if device not in DEVICES:
        raise SizingError(f"unknown device type '{device}', known types: {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise SizingError(f"unknown corner '{corner}', known corners: {', '.join(CORNERS)}")


def _kit_paths(kit, pdk_root):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit's ngspice models cannot be found")
    ngspice = Path(root) / kit / "libs.tech" / "ngspice"
    models = ngspice / "models" / "cornerMOSlv.lib"
    osdi = [ngspice / "osdi" / f"{name}.osdi" for name in ("psp103", "psp103_nqs")]
    for path in [models, *osdi]:
        if not path.is_file():
            raise SizingError(f"kit '{kit}' has no {path.name} under {root}")
    return models, osdi


def _vectors(device):
    instance = f"@n.xm1.n{DEVICES[device]}"
    return ["v(g)", "i(vd)"] + [f"{instance}[{name}]" for name in OPERATING_POINT]


def deck(device, corner, models, start=START, stop=STOP, step=STEP, output="sweep.txt"):
    """The ngspice deck of one sweep; a PMOS is swept with negative gate and drain."""
    section, temperature = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    vectors = " ".join(_vectors(device))
    return (
        f"{device} {corner} gate sweep\n"
        f".lib {models} {section}\n"
        f".temp {temperature}\n"
        f"Vd d 0 {sign * VDS}\n"
        f"Vg g 0 {sign * start}\n"
        f"XM1 d g 0 0 {DEVICES[device]} w={WIDTH_UM:g}u l={LENGTH_UM:g}u ng={FINGERS} m=1\n"
        f".save {vectors}\n"
        ".control\n"
        f"dc Vg {sign * start:g} {sign * stop:g} {sign * step:g}\n"
        "set wr_vecnames\n"
        "set wr_singlescale\n"
        "option numdgt=10\n"
        f"wrdata {output} {vectors}\n"
        ".endc\n"
        ".end\n")


def read_output(path, names, rows):
    """The named columns of a wrdata file, which must hold the given number of finite rows."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path.name} is empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SimulationError(f"{path.name} lacks {', '.join(missing)}")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name} holds a field that is not a number: {error}") from None
    if table.ndim != 2 or table.shape != (rows, len(header)):
        raise SimulationError(f"{path.name} has {len(lines) - 1} rows of {len(header)} columns, expected {rows} rows")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return {name: table[:, header.index(name.lower())] for name in names}


def simulate(device, corner, kit=KIT, pdk_root=None, start=START, stop=STOP, step=STEP, folder=None):
    """Sweep VGS at |VDS| = 0.6 V with source and body at ground."""
    _check(kit, device, corner)
    models, osdi = _kit_paths(kit, pdk_root)
    rows = int(round((stop - start) / step)) + 1
    with tempfile.TemporaryDirectory() as scratch:
        run = Path(folder or scratch)
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(
            "".join(f"osdi '{path}'\n" for path in osdi) + "set num_threads=1\n")
        (run / "sweep.sp").write_text(deck(device, corner, models, start, stop, step))
        (run / "sweep.txt").unlink(missing_ok=True)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run, capture_output=True, text=True,
                              timeout=120, env=environment)
        if done.returncode:
            raise SimulationError(f"ngspice stopped with exit code {done.returncode} on {device} at {corner}:\n"
                                  f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
        names = _vectors(device)
        try:
            data = read_output(run / "sweep.txt", names, rows)
        except SimulationError as error:
            raise SimulationError(f"{device} at {corner}: {error}\n{done.stdout[-2000:]}{done.stderr[-2000:]}") from None
    return _sweep(device, corner, data)


def _sweep(device, corner, data):
    gate, drain, gm, cgg, cgsol, cgdol, ids, fug = (data[name] for name in _vectors(device))
    capacitance = cgg + cgsol + cgdol
    if np.any(gm <= 0) or np.any(capacitance <= 0) or np.any(np.abs(ids) <= 0):
        raise SimulationError(f"{device} at {corner}: gm, gate capacitance or current is not positive")
    current = np.abs(ids)
    return Sweep(
        device=device,
        corner=corner,
        vgs=np.abs(gate),
        id=current / WIDTH_UM * 1e6,
        gm=gm / WIDTH_UM * 1e6,
        cgg=capacitance / WIDTH_UM * 1e15,
        gm_id=gm / current,
        ft=gm / (2 * math.pi * capacitance),
        drain_current=np.abs(drain) / WIDTH_UM * 1e6,
        fug=fug,
    )


COLUMNS = ["device", "corner", "library", "temperature_c", "vgs_v", "id_ua_per_um", "gm_us_per_um",
           "cgg_ff_per_um", "gm_id_per_v", "ft_ghz"]


def table(grid=np.round(np.arange(0.2, 1.2001, 0.05), 3)):
    """Rows over both device types and every corner at a grid of |VGS|."""
    rows = []
    for device in DEVICES:
        for corner, (section, temperature) in CORNERS.items():
            sweep = simulate(device, corner)
            for vgs in grid:
                at = {name: float(np.interp(vgs, sweep.vgs, getattr(sweep, name)))
                      for name in ("id", "gm", "cgg", "gm_id", "ft")}
                rows.append([device, corner, section, temperature, f"{vgs:.2f}", f"{at['id']:.5g}",
                             f"{at['gm']:.5g}", f"{at['cgg']:.5g}", f"{at['gm_id']:.5g}",
                             f"{at['ft'] / 1e9:.5g}"])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.sizing.devices",
                                     description="Write the device table over both types and all corners.")
    parser.add_argument("output", help="CSV file to write")
    arguments = parser.parse_args(argv)
    rows = table()
    output = Path(arguments.output)
    # the command as run from the repository, without a machine path
    shown = output.name if output.is_absolute() else output.as_posix()
    with output.open("w", newline="") as handle:
        handle.write(f"# generated by python -m horizon_rx.sizing.devices {shown}; do not edit\n")
        handle.write(f"# {KIT} cornerMOSlv.lib, L {LENGTH_UM:g} um, W {WIDTH_UM:g} um in {FINGERS} fingers, "
                     f"|VDS| {VDS:g} V, source and body at ground, VDD {VDD:g} V; pmos values are magnitudes; "
                     "cgg is intrinsic plus overlap\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
