"""Per-width small-signal quantities and current of the kit's low-voltage MOS devices.

Each sweep runs ngspice on the kit models and reads the PSP operating point
of the device inside the kit subcircuit. The gate capacitance is the
intrinsic cgg plus both overlap capacitances (cgsol, cgdol); PSP reports the
overlaps apart from cgg, and fT uses the sum, as the model's own fug does.
A second device on the same gate, at 10 mV on its drain, gives the channel
conductance of a switch. PMOS values are magnitudes. `read_table` reads the
table that `main` writes, and refuses a table that is garbled or incomplete.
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
# swept lengths in um
LENGTHS = {"nmos": (0.13, 0.5), "pmos": (0.13,)}

VDD = 1.2
VDS = 0.6
# switch drain, deep in triode
VDS_SWITCH = 0.01
LENGTH_UM = 0.13
# Finger width in um and finger count at each length, as in the front-end's signal devices
# and mirror units. In the kit model the current per width moves with the finger width (one
# wide PMOS finger gives far too little current) and the overlap capacitance per width with
# the finger count, so the sweep device is drawn like the devices it sizes.
GEOMETRY = {0.13: (4.5, 8), 0.5: (1.5, 8)}

START = 0.0
STOP = VDD
STEP = 0.01

OPERATING_POINT = ("gm", "cgg", "cgsol", "cgdol", "ids", "fug", "gds", "gmb", "cgd", "cjd", "cjs", "sid")
BOLTZMANN = 1.380649e-23


class SizingError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


@dataclass
class Sweep:
    """One device type and length at one corner, every array indexed by gate bias.

    Per-width quantities are in uA/um, uS/um and fF/um. cgd is the intrinsic
    and overlap gate-drain capacitance, cdb and csb the drain and source
    junctions of the sweep device, gamma the channel noise over 4kT gm,
    and gon the channel conductance at 10 mV on the drain.
    """

    device: str
    corner: str
    vgs: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    cgg: np.ndarray
    gm_id: np.ndarray
    ft: np.ndarray
    gds: np.ndarray
    gmb: np.ndarray
    cgd: np.ndarray
    cdb: np.ndarray
    csb: np.ndarray
    gamma: np.ndarray
    gon: np.ndarray
    length: float = LENGTH_UM
    fingers: int = GEOMETRY[LENGTH_UM][1]
    drain_current: np.ndarray = None
    fug: np.ndarray = None

    QUANTITIES = ("vgs", "id", "gm", "cgg", "gm_id", "ft", "gds", "gmb", "cgd", "cdb", "csb", "gamma", "gon")

    def at_current_density(self, density):
        """Every quantity interpolated at one current density in uA/um."""
        if not self.id[0] <= density <= self.id[-1]:
            raise SizingError(
                f"{self.device} at {self.corner} carries {self.id[0]:.3g} to {self.id[-1]:.3g} uA/um "
                f"over VGS {self.vgs[0]:g} to {self.vgs[-1]:g} V, not {density:g} uA/um")
        # The current is near exponential below threshold, so VGS follows its logarithm.
        vgs = float(np.interp(math.log(density), np.log(self.id), self.vgs))
        return self.at_vgs(vgs)

    def at_vgs(self, vgs):
        """Every quantity interpolated at one gate-source voltage magnitude."""
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise SizingError(f"{self.device} at {self.corner} is swept over VGS {self.vgs[0]:g} to "
                              f"{self.vgs[-1]:g} V, not {vgs:.4g} V")
        values = {name: float(np.interp(vgs, self.vgs, getattr(self, name))) for name in self.QUANTITIES}
        values["id"] = float(np.exp(np.interp(vgs, self.vgs, np.log(self.id))))
        return values


def _check(kit, device, corner, length=LENGTH_UM):
    if kit != KIT:
        raise SizingError(f"unknown kit '{kit}', the only known kit is {KIT}")
    if device not in DEVICES:
        raise SizingError(f"unknown device type '{device}', known types: {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise SizingError(f"unknown corner '{corner}', known corners: {', '.join(CORNERS)}")
    if length not in GEOMETRY:
        raise SizingError(f"no sweep geometry at L {length:g} um, known lengths: {', '.join(map(str, GEOMETRY))} um")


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
    return ["v(g)", "i(vd)"] + [f"{instance}[{name}]" for name in OPERATING_POINT] + ["i(vswitch)"]


def deck(device, corner, models, start=START, stop=STOP, step=STEP, output="sweep.txt", length=LENGTH_UM):
    """The ngspice deck of one sweep; a PMOS is swept with negative gate and drain."""
    section, temperature = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    vectors = " ".join(_vectors(device))
    finger, fingers = GEOMETRY[length]
    size = f"w={finger * fingers:g}u l={length:g}u ng={fingers} m=1"
    return (
        f"{device} {corner} gate sweep\n"
        f".lib {models} {section}\n"
        f".temp {temperature}\n"
        f"Vd d 0 {sign * VDS}\n"
        f"Vswitch s 0 {sign * VDS_SWITCH}\n"
        f"Vg g 0 {sign * start}\n"
        f"XM1 d g 0 0 {DEVICES[device]} {size}\n"
        f"XM2 s g 0 0 {DEVICES[device]} {size}\n"
        f".save {vectors}\n"
        ".control\n"
        f"dc Vg {sign * start:g} {sign * stop:g} {sign * step:g}\n"
        "set wr_vecnames\n"
        "set wr_singlescale\n"
        "option numdgt=10\n"
        f"wrdata {output} {vectors}\n"
        ".endc\n"
        ".end\n")


def read_output(path, names, rows=None, least=1):
    """The named columns of a wrdata file with vector names, all finite, in exactly `rows` rows
    when it is given and otherwise in at least `least`."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path.name} is empty")
    header = [name.lower() for name in lines[0]]
    if rows is None and (len(lines) - 1 < least or any(len(line) != len(header) for line in lines[1:])):
        raise SimulationError(f"{path.name} has {len(lines) - 1} rows that do not match its {len(header)} names")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name} holds a field that is not a number: {error}") from None
    if rows is not None and (table.ndim != 2 or table.shape != (rows, len(header))):
        raise SimulationError(f"{path.name} has {len(lines) - 1} rows of {len(header)} columns, expected {rows} rows")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SimulationError(f"{path.name} lacks {', '.join(missing)}")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return {name: table[:, header.index(name.lower())] for name in names}


def simulate(device, corner, kit=KIT, pdk_root=None, start=START, stop=STOP, step=STEP, folder=None,
             length=LENGTH_UM):
    """Sweep VGS at |VDS| = 0.6 V with source and body at ground."""
    _check(kit, device, corner, length)
    models, osdi = _kit_paths(kit, pdk_root)
    rows = int(round((stop - start) / step)) + 1
    with tempfile.TemporaryDirectory() as scratch:
        run = Path(folder or scratch)
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(
            "".join(f"osdi '{path}'\n" for path in osdi) + "set num_threads=1\n")
        (run / "sweep.sp").write_text(deck(device, corner, models, start, stop, step, length=length))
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
    return _sweep(device, corner, data, length)


def _sweep(device, corner, data, length):
    (gate, drain, gm, cgg, cgsol, cgdol, ids, fug, gds, gmb, cgd, cjd, cjs, sid,
     switch) = (data[name] for name in _vectors(device))
    capacitance = cgg + cgsol + cgdol
    if np.any(gm <= 0) or np.any(capacitance <= 0) or np.any(np.abs(ids) <= 0):
        raise SimulationError(f"{device} at {corner}: gm, gate capacitance or current is not positive")
    current = np.abs(ids)
    kelvin = CORNERS[corner][1] + 273.15
    finger, fingers = GEOMETRY[length]
    width = finger * fingers
    per_width = 1e6 / width
    return Sweep(
        device=device,
        corner=corner,
        vgs=np.abs(gate),
        id=current * per_width,
        gm=gm * per_width,
        cgg=capacitance / width * 1e15,
        gm_id=gm / current,
        ft=gm / (2 * math.pi * capacitance),
        gds=gds * per_width,
        gmb=gmb * per_width,
        cgd=(cgd + cgdol) / width * 1e15,
        cdb=cjd / width * 1e15,
        csb=cjs / width * 1e15,
        gamma=sid / (4 * BOLTZMANN * kelvin * gm),
        gon=np.abs(switch) / VDS_SWITCH * per_width,
        length=length,
        fingers=fingers,
        drain_current=np.abs(drain) * per_width,
        fug=fug,
    )


COLUMNS = ["device", "length_um", "finger_um", "fingers", "corner", "library", "temperature_c", "vgs_v",
           "id_ua_per_um", "gm_us_per_um", "cgg_ff_per_um", "gm_id_per_v", "ft_ghz", "gds_us_per_um",
           "gmb_us_per_um", "cgd_ff_per_um", "cdb_ff_per_um", "csb_ff_per_um", "gamma", "gon_us_per_um"]
# column and scale of each quantity
SCALES = {"id": ("id_ua_per_um", 1), "gm": ("gm_us_per_um", 1), "cgg": ("cgg_ff_per_um", 1),
          "gm_id": ("gm_id_per_v", 1), "ft": ("ft_ghz", 1e9), "gds": ("gds_us_per_um", 1),
          "gmb": ("gmb_us_per_um", 1), "cgd": ("cgd_ff_per_um", 1), "cdb": ("cdb_ff_per_um", 1),
          "csb": ("csb_ff_per_um", 1), "gamma": ("gamma", 1), "gon": ("gon_us_per_um", 1)}
GRID = np.round(np.arange(0.0, 1.2001, 0.025), 3)


def sweeps():
    """(device, length in um) of every sweep in the table."""
    return [(device, length) for device, lengths in LENGTHS.items() for length in lengths]


def table(grid=GRID):
    """Rows over both device types, their lengths and every corner at a grid of |VGS|."""
    rows = []
    for device, length in sweeps():
        for corner, (section, temperature) in CORNERS.items():
            sweep = simulate(device, corner, length=length)
            for vgs in grid:
                at = {name: float(np.interp(vgs, sweep.vgs, getattr(sweep, name))) for name in SCALES}
                finger, fingers = GEOMETRY[length]
                rows.append([device, f"{length:g}", f"{finger:g}", fingers, corner, section, temperature,
                             f"{vgs:.3f}"]
                            + [f"{at[name] / scale:.5g}" for name, (_, scale) in SCALES.items()])
    return rows


def read_table(path):
    """The sweeps of a written table, keyed by (device, length in um, corner)."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no device table at {path.name}")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1].split(",") != COLUMNS:
        raise SizingError(f"{path.name} does not start with the columns {','.join(COLUMNS)}")
    found = {}
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise SizingError(f"{path.name} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        if row["device"] not in DEVICES or row["corner"] not in CORNERS:
            raise SizingError(f"{path.name} line {number} names an unknown device or corner: {line}")
        section, temperature = CORNERS[row["corner"]]
        try:
            values = [float(row[name]) for name in COLUMNS[6:]] + [float(row[name]) for name in COLUMNS[1:4]]
        except ValueError:
            raise SizingError(f"{path.name} line {number} holds a field that is not a number: {line}") from None
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"{path.name} line {number} holds a value that is not finite: {line}")
        if row["library"] != section or float(row["temperature_c"]) != temperature:
            raise SizingError(f"{path.name} line {number} has library {row['library']} at "
                              f"{row['temperature_c']} C, but {row['corner']} is {section} at {temperature} C")
        length = float(row["length_um"])
        if length in GEOMETRY and (float(row["finger_um"]), float(row["fingers"])) != GEOMETRY[length]:
            raise SizingError(f"{path.name} line {number} was swept with {row['fingers']} fingers of "
                              f"{row['finger_um']} um, not with the sweep geometry at L {length:g} um; "
                              "write the table again")
        key = (row["device"], length, row["corner"])
        found.setdefault(key, []).append(row)
    result = {}
    for device, length in sweeps():
        for corner in CORNERS:
            rows = found.pop((device, length, corner), [])
            gate = np.array([float(row["vgs_v"]) for row in rows])
            if gate.shape != GRID.shape or not np.allclose(gate, GRID, atol=1e-6):
                raise SizingError(f"{path.name} has {len(rows)} rows of {device} at L {length:g} um at {corner}, "
                                  f"not one at each of the {len(GRID)} VGS from {GRID[0]:g} to {GRID[-1]:g} V")
            data = {name: np.array([float(row[column]) for row in rows]) * scale
                    for name, (column, scale) in SCALES.items()}
            if np.any(np.diff(data["id"]) <= 0) or np.any(data["id"] <= 0):
                raise SizingError(f"{path.name}: the current of {device} at L {length:g} um at {corner} "
                                  "does not rise with VGS")
            if np.any(data["gm"] <= 0) or np.any(data["cgg"] <= 0):
                raise SizingError(f"{path.name}: gm or gate capacitance of {device} at L {length:g} um at "
                                  f"{corner} is not positive")
            result[(device, length, corner)] = Sweep(device=device, corner=corner, vgs=gate, length=length,
                                                     fingers=GEOMETRY[length][1], **data)
    if found:
        device, length, corner = next(iter(found))
        raise SizingError(f"{path.name} holds {device} at L {length:g} um at {corner}, which is not swept")
    return result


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
        sizes = ", ".join(f"{fingers} fingers of {finger:g} um at L {length:g} um"
                          for length, (finger, fingers) in GEOMETRY.items())
        handle.write(f"# {KIT} cornerMOSlv.lib, {sizes}, |VDS| {VDS:g} V, "
                     f"source and body at ground, VDD {VDD:g} V; pmos values are magnitudes; cgg and cgd are "
                     "intrinsic plus overlap; cdb and csb are the junctions of these devices; "
                     f"gamma is the channel noise over 4kT gm; gon is the channel conductance at "
                     f"|VDS| {VDS_SWITCH * 1000:g} mV\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
