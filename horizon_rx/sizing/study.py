"""Runs of the sizing study on the schematic, one markdown table per subcommand.

Each subcommand writes ngspice decks of the front-end, or of a part of it cut
from the sizing's instances, at the specification's corners and crossings,
runs them four at a time with one thread each, and reads the figures back as
numbers.  The measurements are plain functions of arrays, so they are tested
on hand-made waveforms, and every command returns its rows as data too.

    python -m horizon_rx.sizing.study NAME [--runs FOLDER]
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..blocks.tia import PORTS, build, subckt
from ..measure.wake import MeasureError, pd_fall, wake_ns
from ..tech import technology
from .devices import SimulationError, SizingError, read_output
from .simulate import CASES, CORNERS, header, run
from .tia import CLOAD, CPD, SIZING

COMMAND = "python -m horizon_rx.sizing.study"
WORKERS = 4

# budgets on the schematic
BANDWIDTH_GHZ = 7.8
TRANSIMPEDANCE_DBOHM = 48.0
SUPPLY_MA = 4.6
NOISE_UA = 2.0
DIODE_MV = 0.5
WAKE_NS = 20.0
STACK_MV = 50.0
# sigma of the output's DC spread when none is given: the stretch row's limit
SPREAD_SIGMA_MV = 15.0

# measurement points
REFERENCE_HZ = 100e6
NOISE_START_HZ = 1e6
AC_SWEEP = "dec 100 10meg 200g"
STARTUP_MV = 10.0
SWING_FRACTION = 0.9
BAND = 0.01
# gain from the M2 gate to out, as the wake budget takes it
GATE_TO_OUT = 1.49
# the exponential fit of the M2 gate stops above this error, clear of the switch's pedestal
FIT_FLOOR_MV = 2.0
# E0 is read this long before the wake switch opens
BEFORE_OPENING_NS = 1.0

# wake bench
PD_HIGH_NS = 50.0
PD_EDGE_NS = 0.1
TRAN_STOP_NS = 300.0
TRAN_STEP_PS = 20.0

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
STACK_CASES = ("ss_cold", "ss_cold_1v14") + tuple(name for name in CORNERS if name != "ss_cold")
REFERENCE_CASES = tuple(CORNERS) + ("ss_cold_1v14", "ff_hot_1v14", "ss_cold_1v26", "ff_hot_1v26")
BACKEND_CASES = tuple(CORNERS) + ("ss_cold_1v14",)
# the acceptance of a degeneration point: bandwidth at the slow cases, transimpedance at the fast ones
ACCEPTANCE = (("ss_cold", "bandwidth"), ("ss_hot", "bandwidth"), ("ss_cold_1v14", "bandwidth"),
              ("ff_hot", "transimpedance"), ("ss_bcs", "transimpedance"))
# nets of the back end and of the reference that biases its sink
BACKEND_NETS = {"n1", "n2", "s3", "out", "nb", "r1", "pd", "vdd", "vss"}
# the sink mirror's output device is the sink group, and its diode goes with the reference
NOISE_GROUPS = (
    ("Rf", {"rf"}),
    ("M1 and M2", {"input"}),
    ("Rb and bias diode", {"rb", "diode"}),
    ("Rs", {"rs"}),
    ("M3", {"m3"}),
    ("RL", {"rl"}),
    ("follower M4", {"m4"}),
    ("sink", set()),
    ("reference and other mirrors", {"sink", "rref", "enable", "pb_sink", "boost_sink", "boost_diode", "timer"}),
)
REST = "switches and logic"


class StudyError(ValueError):
    pass


# measurements on arrays

def _finite(*arrays, least=3):
    arrays = [np.asarray(values, dtype=float) for values in arrays]
    if any(values.ndim != 1 for values in arrays) or len({values.size for values in arrays}) != 1:
        raise StudyError("the columns are not one-dimensional or differ in length")
    if arrays[0].size < least:
        raise StudyError(f"{arrays[0].size} points, fewer than {least}")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise StudyError("a value is not a number")
    if np.any(np.diff(arrays[0]) <= 0):
        raise StudyError("the scale does not increase")
    return arrays


def magnitude_at(frequency, magnitude, at):
    """Magnitude at one frequency, interpolated on log scales."""
    frequency, magnitude = _finite(frequency, magnitude)
    if np.any(magnitude <= 0):
        raise StudyError("a magnitude is not positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise StudyError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(magnitude))))


def decibels(frequency, magnitude, at=REFERENCE_HZ):
    return 20 * math.log10(magnitude_at(frequency, magnitude, at))


def bandwidth(frequency, magnitude, reference=REFERENCE_HZ):
    """First -3 dB point above the reference frequency, in Hz."""
    level = magnitude_at(frequency, magnitude, reference) / math.sqrt(2)
    frequency, magnitude = _finite(frequency, magnitude)
    below = np.nonzero((frequency > reference) & (magnitude < level))[0]
    if below.size == 0:
        raise StudyError(f"the response never falls 3 dB below its value at {reference:g} Hz")
    k = below[0]
    x, y = np.log(frequency[k - 1:k + 1]), np.log(magnitude[k - 1:k + 1])
    return float(np.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def peaking(frequency, magnitude, reference=REFERENCE_HZ):
    """Largest rise above the value at the reference frequency, in dB."""
    base = magnitude_at(frequency, magnitude, reference)
    frequency, magnitude = _finite(frequency, magnitude)
    return max(0.0, 20 * math.log10(float(np.max(magnitude[frequency >= reference])) / base))


def crossing(time, value, level, start, falling=True):
    """First time after start that value crosses level in the given direction."""
    time, value = _finite(time, value)
    side = value > level if falling else value < level
    found = np.nonzero((time[:-1] >= start) & side[:-1] & ~side[1:])[0]
    if found.size == 0:
        raise StudyError(f"no {'falling' if falling else 'rising'} crossing of {level:g} after {start:g} s")
    k = found[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def last_outside(time, value, final, limit, start):
    """Time after start of the last exit from the band final +- limit, 0 if value is never outside it."""
    time, value = _finite(time, value)
    if not (math.isfinite(final) and limit > 0):
        raise StudyError("the band has no finite centre or no positive width")
    distance = np.abs(value - final) - limit
    outside = np.nonzero((time >= start) & (distance > 0))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= time.size:
        raise StudyError("the value is outside the band at the end of the run")
    leaves = time[k] + distance[k] * (time[k + 1] - time[k]) / (distance[k] - distance[k + 1])
    return float(leaves - start)


def swing_time(time, value, start, fraction=SWING_FRACTION):
    """Time after start at which value has covered the fraction of its swing to its final value."""
    time, value = _finite(time, value)
    first = float(np.interp(start, time, value))
    swing = value[-1] - first
    if swing == 0:
        raise StudyError("the value does not move, so it has no swing")
    return crossing(time, (value - first) / swing, fraction, start, falling=False) - start


def fit_tau(time, value, final, start, stop, floor):
    """Time constant of value's approach to final, from a straight-line fit of log |value - final|."""
    time, value = _finite(time, value)
    error = np.abs(value - final)
    chosen = (time >= start) & (time <= stop) & (error > floor)
    if np.count_nonzero(chosen) < 5:
        raise StudyError(f"{np.count_nonzero(chosen)} points above {floor:g} between {start:g} s and {stop:g} s, "
                         "too few for a fit")
    slope = np.polyfit(time[chosen], np.log(error[chosen]), 1)[0]
    if slope >= 0:
        raise StudyError("the error does not decay, so it has no time constant")
    return float(-1 / slope)


def predicted_wake(window, startup, slew, tau, error, band, kicked):
    """Settle time of the M2 gate to the band at out, and the wake it predicts.

    The window bounds the wake only where the switch's kick leaves the band."""
    if min(window, startup, tau, band) <= 0 or not math.isfinite(error):
        raise StudyError("the window, start-up, time constant and band must be positive")
    settle = startup + slew + tau * max(0.0, math.log(GATE_TO_OUT * abs(error) / band))
    return (max(window, settle) if kicked else settle), settle


def verdict(value, limit, least=True):
    """met or missed against a lower (least) or upper limit."""
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise StudyError(f"'{value}' is not a figure")
    return "met" if (value >= limit if least else value <= limit) else "missed"


def worst(rows, key, least=True):
    """The row whose figure is worst against a lower (least) or upper limit."""
    if not rows:
        raise StudyError("no rows to choose from")
    for row in rows:
        figure = row.get(key)
        if not (isinstance(figure, (int, float)) and math.isfinite(figure)):
            raise StudyError(f"row {row.get('case', '?')} has no figure {key}")
    return (min if least else max)(rows, key=lambda row: row[key])


def closest(candidates, target):
    """The (key, value) pair whose value is nearest the target."""
    if not candidates:
        raise StudyError("no candidates")
    return min(candidates, key=lambda pair: abs(pair[1] - target))


def stack_margin(vds, vdsat, sigma=SPREAD_SIGMA_MV / 1000):
    """The sink's vds less vdsat, and what is left after 3 sigma of the output's DC spread, in V."""
    margin = vds - vdsat
    return margin, margin - 3 * sigma


def noise_groups(totals, sink_device, total):
    """Integrated input noise of each group in A rms, from ngspice's per-device totals."""
    groups = {name: 0.0 for name, _ in NOISE_GROUPS}
    groups[REST] = 0.0
    for device, value in totals.items():
        parts = device.split(".")
        if len(parts) < 4 or parts[1] != "xdut" or not parts[2].startswith("x") or not math.isfinite(value):
            raise StudyError(f"noise source '{device}' is not a device of the front-end")
        instance = parts[2][1:]
        if instance == "sink" and parts[3] == sink_device:
            name = "sink"
        else:
            name = next((group for group, members in NOISE_GROUPS if instance in members), REST)
        groups[name] += value ** 2
    added = math.sqrt(sum(groups.values()))
    if not math.isclose(added, total, rel_tol=5e-3):
        raise StudyError(f"the sources add up to {added:.4g} A, not the total {total:.4g} A")
    return {name: math.sqrt(value) for name, value in groups.items()}


# files written by ngspice

def read_columns(path, names, least=3):
    """Named columns of a wrdata file written with vector names and one scale."""
    return read_output(path, names, least=least)


def read_raw(path):
    """Every vector of a real ASCII raw file, names without their v() or i()."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    head, found, values = path.read_text().partition("\nValues:\n")
    counts = dict(re.findall(r"^No\. (Variables|Points): *(\d+)", head, re.M))
    if not found or set(counts) != {"Variables", "Points"} or "\nVariables:\n" not in head:
        raise SimulationError(f"{path.name} is not an ASCII raw file")
    variables, points = int(counts["Variables"]), int(counts["Points"])
    listed = head.split("\nVariables:\n", 1)[1].splitlines()
    names = [line.split("\t")[2] for line in listed if line.count("\t") >= 3]
    if len(names) != variables:
        raise SimulationError(f"{path.name} lists {len(names)} of {variables} variables")
    names = [re.sub(r"^[vi]\((.*)\)$", r"\1", name) for name in names]
    try:
        table = np.array([float(field) for field in values.split()]).reshape(points, variables + 1)
    except ValueError as error:
        raise SimulationError(f"{path.name} holds values that do not fill its {points} points: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SimulationError(f"{path.name} has its points out of order")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


# decks

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    model: str


class Block:
    """The front-end of one sizing: its netlist, parts of it, and the paths of its devices."""

    def __init__(self, sizing=SIZING):
        broken = sizing.check()
        if broken:
            raise SizingError("the sizing breaks its own relations: " + "; ".join(broken))
        self.sizing = sizing
        self.tech = technology()
        self.built = build(self.tech, sizing)

    def netlist(self):
        return subckt(self.tech, self.sizing)

    def part(self, name, ports, keep):
        """A subcircuit of the instances that keep(instance, nets) accepts."""
        return subckt(self.tech, self.sizing, name, tuple(ports), keep)

    def has(self, instance):
        return any(name == instance for name, _, _ in self.built)

    def devices(self, instance):
        found = [cell for name, cell, _ in self.built if name == instance]
        if not found:
            raise StudyError(f"the front-end has no instance {instance}")
        devices = []
        for line in found[0].subckt().splitlines():
            fields = [field for field in line.split() if "=" not in field]
            if fields and fields[0][0] in "Xx" and fields[-1] in MODELS:
                devices.append(Device(fields[0].lower(), fields[1], fields[-1]))
        return devices

    def device(self, instance, drain=None, model=None):
        devices = [device for device in self.devices(instance)
                   if (drain is None or device.drain == drain) and (model is None or device.model == model)]
        if len(devices) != 1:
            raise StudyError(f"instance {instance} has {len(devices)} MOS devices with drain {drain or 'any'} "
                             f"and model {model or 'any'}, not one")
        return devices[0]

    def path(self, instance, parameter, drain=None, model=None):
        device = self.device(instance, drain, model)
        return f"@n.xdut.x{instance}.{device.name}.n{device.model}[{parameter}]"


def elements(top="tia", pd="0", current="dc 0 ac 1", extra=()):
    ports = " ".join(PORTS + tuple(extra))
    return (f"Vdd vdd 0 {{vdd}}\nVss vss 0 0\nVpd pd 0 {pd}\nIin 0 in {current}\n"
            f"Xdut {ports} {top}\nCin in 0 {CPD:g}\nCout out 0 {CLOAD:g}\n")


def probes(figures):
    """Control lines that print each figure as 'name = value'."""
    return "".join(f"let {name} = {expression}\nprint {name}\n" for name, expression in figures.items())


def ac_lines(vectors):
    lets = "".join(f"let {name} = mag({expression})\n" for name, expression in vectors.items())
    return (f"ac {AC_SWEEP}\n{lets}set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            f"wrdata ac.txt {' '.join(vectors)}\n")


def deck(case, netlist, bench, control):
    return header(case) + netlist + bench + ".control\n" + control + ".endc\n.end\n"


@dataclass
class Job:
    folder: Path
    deck: str
    expect: tuple = ()
    files: tuple = ()


def run_all(jobs):
    """Run the decks four at a time and return each one's printed figures."""
    for job in jobs:
        for name in job.files:
            (job.folder / name).unlink(missing_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: run(job.deck, job.folder, job.expect), jobs))


def operating_figures(block):
    """Node voltages, supply current and the devices' figures at the operating point."""
    figures = {"op_n1": "v(xdut.n1)", "op_n2": "v(xdut.n2)", "op_s3": "v(xdut.s3)", "op_out": "v(out)",
               "op_idd": "-i(vdd)"}
    currents = {"id_reference": ("enable", None, None), "id_m2": ("input", None, "sg13_lv_pmos"),
                "id_m3": ("m3", None, None), "id_sink": ("sink", "out", None), "id_pb": ("pb_sink", None, None),
                "id_boost": ("boost_sink", None, None)}
    for name, (instance, drain, model) in currents.items():
        if block.has(instance):
            figures[name] = block.path(instance, "ids", drain, model)
    figures["gm_m3"] = block.path("m3", "gm")
    figures["sink_vds"] = block.path("sink", "vds", "out")
    figures["sink_vdsat"] = block.path("sink", "vdss", "out")
    return figures


def full_job(block, case, folder, ac=True):
    """Operating point and, with ac, the transimpedance at out, n1 and n2."""
    figures = operating_figures(block)
    control = "op\n" + probes(figures)
    if ac:
        control += ac_lines({"zout": "v(out)", "zn1": "v(xdut.n1)", "zn2": "v(xdut.n2)"})
    return Job(folder, deck(case, block.netlist(), elements(), control), tuple(figures), ("ac.txt",) if ac else ())


def response(folder, names=("zout", "zn1", "zn2")):
    data = read_columns(Path(folder) / "ac.txt", ("frequency",) + tuple(names))
    return data["frequency"], data


# tables

def formatted(value, style):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    text = format(value, style)
    # no minus sign on a figure that rounds to zero
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def render(title, columns, rows):
    lines = [title, "", "| " + " | ".join(heading for heading, _, _ in columns) + " |",
             "| " + " | ".join("---" for _ in columns) + " |"]
    lines += ["| " + " | ".join(formatted(row.get(key), style) for _, key, style in columns) + " |" for row in rows]
    return "\n".join(lines)


def ghz(value):
    return value / 1e9


# subcommands

def backend(runs, sizing=SIZING):
    """The post-amplifier and follower alone from an ideal source at n1, against the input stage in the block."""
    block = Block(sizing)
    fulls = [full_job(block, case, runs / f"{case}_block") for case in BACKEND_CASES]
    operating = run_all(fulls)
    part = block.part("backend", ("n1", "out", "pd", "vdd", "vss"), lambda _, nets: set(nets.values()) <= BACKEND_NETS)
    jobs = []
    for case, figures in zip(BACKEND_CASES, operating):
        bench = (f"Vdd vdd 0 {{vdd}}\nVss vss 0 0\nVpd pd 0 0\nVn1 n1 0 dc {figures['op_n1']:.6f} ac 1\n"
                 f"Xdut n1 out pd vdd vss backend\nCout out 0 {CLOAD:g}\n")
        control = "op\n" + probes({"back_out": "v(out)"}) + ac_lines({"zout": "v(out)"})
        jobs.append(Job(runs / f"{case}_backend", deck(case, part, bench, control), ("back_out",), ("ac.txt",)))
    alone = run_all(jobs)
    rows = []
    for case, figures, job, full, cut in zip(BACKEND_CASES, operating, jobs, fulls, alone):
        frequency, back = response(job.folder, ("zout",))
        frequency_block, whole = response(full.folder)
        rows.append({
            "case": case, "n1": figures["op_n1"], "shift": (cut["back_out"] - figures["op_out"]) * 1e3,
            "gain": decibels(frequency, back["zout"]), "backend_bw": ghz(bandwidth(frequency, back["zout"])),
            "peaking": peaking(frequency, back["zout"]),
            "zt_n1": decibels(frequency_block, whole["zn1"]), "bw_n1": ghz(bandwidth(frequency_block, whole["zn1"])),
            "zt": decibels(frequency_block, whole["zout"]), "bw": ghz(bandwidth(frequency_block, whole["zout"])),
        })
    columns = [("case", "case", ""), ("n1 DC (V)", "n1", ".3f"),
               ("out DC alone less in the block (mV)", "shift", ".2f"), ("back-end gain (dB)", "gain", ".2f"),
               ("back-end bandwidth (GHz)", "backend_bw", ".2f"), ("back-end peaking (dB)", "peaking", ".2f"),
               ("Zt at n1 (dBΩ)", "zt_n1", ".2f"), ("bandwidth at n1 (GHz)", "bw_n1", ".2f"),
               ("Zt at out (dBΩ)", "zt", ".2f"), ("bandwidth at out (GHz)", "bw", ".2f")]
    title = (f"`{COMMAND} backend`: the back end driven at n1 by an ideal source at the block's n1 level, "
             f"{CLOAD * 1e15:g} fF at out, beside n1 and out of the whole block")
    return title, columns, rows


def self_biased(sizing, m1_fingers, m2_fingers):
    return replace(sizing, input_stage="self_biased", m1=replace(sizing.m1, fingers=m1_fingers),
                   m2=replace(sizing.m2, fingers=m2_fingers))


def scaled_counts(m1_fingers, m2_fingers, largest=4):
    """Even finger counts of M1 and M2 scaled together, M1 from 2 up to `largest` times its own."""
    counts = []
    for m1 in range(2, largest * m1_fingers + 1, 2):
        m2 = max(2, 2 * round(m1 * m2_fingers / m1_fingers / 2))
        if (m1, m2) not in counts:
            counts.append((m1, m2))
    return counts


def input_stages(runs, sizing=SIZING):
    """The AC-coupled stage against the self-biased inverter scaled to the same current at ff_hot."""
    chosen = Block(sizing)
    target = run_all([full_job(chosen, "ff_hot", runs / "ff_hot_chosen_op", ac=False)])[0]["op_idd"]
    counts = scaled_counts(sizing.m1.fingers, sizing.m2.fingers)
    trials = run_all([full_job(Block(self_biased(sizing, m1, m2)), "ff_hot", runs / f"ff_hot_self_biased_{m1}_{m2}",
                               ac=False) for m1, m2 in counts])
    (m1, m2), _ = closest([(pair, figures["op_idd"]) for pair, figures in zip(counts, trials)], target)
    variants = {"chosen": chosen, "self": Block(self_biased(sizing, m1, m2))}
    jobs = [(case, kind, full_job(block, case, runs / f"{case}_{kind}"))
            for case in CORNERS for kind, block in variants.items()]
    results = run_all([job for _, _, job in jobs])
    rows = {case: {"case": case} for case in CORNERS}
    for (case, kind, job), figures in zip(jobs, results):
        frequency, data = response(job.folder, ("zout",))
        rows[case].update({f"{kind}_zt": decibels(frequency, data["zout"]),
                           f"{kind}_bw": ghz(bandwidth(frequency, data["zout"])),
                           f"{kind}_idd": figures["op_idd"] * 1e3})
    columns = [("corner", "case", "")]
    for kind, name in (("chosen", "AC-coupled"), ("self", "self-biased")):
        columns += [(f"{name} Zt (dBΩ)", f"{kind}_zt", ".2f"), (f"{name} bandwidth (GHz)", f"{kind}_bw", ".2f"),
                    (f"{name} supply (mA)", f"{kind}_idd", ".3f")]
    title = (f"`{COMMAND} input_stages`: the self-biased inverter has M1 {m1} and M2 {m2} fingers of "
             f"{sizing.m1.width / 1000:g} um and {sizing.m2.width / 1000:g} um against {sizing.m1.fingers} and "
             f"{sizing.m2.fingers} in the AC-coupled stage, the closest of {len(counts)} scalings to its "
             f"{target * 1e3:.3f} mA at ff_hot")
    return title, columns, list(rows.values())


def reference(runs, sizing=SIZING):
    """Reference current over cases, and the supply current by branch from the operating point."""
    block = Block(sizing)
    results = run_all([full_job(block, case, runs / case, ac=False) for case in REFERENCE_CASES])
    typical = dict(zip(REFERENCE_CASES, results))["tt"]["id_reference"]
    rows = []
    for case, figures in zip(REFERENCE_CASES, results):
        branches = {"reference": figures["id_reference"], "pb": figures["id_pb"] + figures["id_boost"],
                    "m2": figures["id_m2"], "m3": figures["id_m3"], "sink": figures["id_sink"]}
        row = {"case": case, "iref": figures["id_reference"] * 1e6, "ratio": figures["id_reference"] / typical,
               "total": figures["op_idd"] * 1e3, "rest": (figures["op_idd"] - sum(branches.values())) * 1e6}
        row.update({name: value * 1e3 for name, value in branches.items()})
        if case == "ff_hot":
            row["budget"] = f"{verdict(row['total'], SUPPLY_MA, least=False)}, {SUPPLY_MA - row['total']:.3f} mA left"
        rows.append(row)
    columns = [("case", "case", ""), ("Iref (uA)", "iref", ".2f"), ("Iref / tt", "ratio", ".3f"),
               ("reference (mA)", "reference", ".3f"), ("pb branch (mA)", "pb", ".3f"),
               ("input stage M2 (mA)", "m2", ".3f"), ("post-amplifier M3 (mA)", "m3", ".3f"),
               ("follower sink (mA)", "sink", ".3f"), ("rest (uA)", "rest", ".2f"), ("total (mA)", "total", ".3f"),
               (f"against {SUPPLY_MA:g} mA at ff_hot", "budget", "")]
    title = (f"`{COMMAND} reference`: drain currents from the operating point of the whole block, "
             "each at its own drain voltage, with the real reference")
    return title, columns, rows


def dc_stack(runs, sizing=SIZING, sigma_mv=SPREAD_SIGMA_MV):
    """DC levels down the signal path and the sink's saturation margin after 3 sigma of the output's spread."""
    block = Block(sizing)
    results = run_all([full_job(block, case, runs / case, ac=False) for case in STACK_CASES])
    rows = []
    for case, figures in zip(STACK_CASES, results):
        margin, left = stack_margin(figures["sink_vds"], figures["sink_vdsat"], sigma_mv / 1000)
        _, at_limit = stack_margin(figures["sink_vds"], figures["sink_vdsat"])
        rows.append({"case": case, "n1": figures["op_n1"], "n2": figures["op_n2"], "out": figures["op_out"],
                     "vds": figures["sink_vds"], "vdsat": figures["sink_vdsat"], "margin": margin * 1e3,
                     "left": left * 1e3, "verdict": verdict(left * 1e3, STACK_MV), "at_limit": at_limit * 1e3})
    low = worst(rows, "left")
    rows.append({**low, "case": f"worst ({low['case']})"})
    columns = [("case", "case", ""), ("v(n1) (V)", "n1", ".3f"), ("v(n2) (V)", "n2", ".3f"),
               ("v(out) (V)", "out", ".3f"), ("sink vds (V)", "vds", ".3f"), ("sink vdsat (V)", "vdsat", ".3f"),
               ("vds - vdsat (mV)", "margin", ".1f"), (f"less 3 x {sigma_mv:g} mV (mV)", "left", ".1f"),
               (f"at least {STACK_MV:g} mV", "verdict", ""),
               (f"less 3 x {SPREAD_SIGMA_MV:g} mV, the row's limit (mV)", "at_limit", ".1f")]
    title = (f"`{COMMAND} dc_stack --sigma-mv {sigma_mv:g}`: vdsat is PSP's vdss of the sink's output device, "
             f"and sigma is the output's DC spread over the mismatch samples")
    return title, columns, rows


def degeneration(runs, sizing=SIZING):
    """The acceptance cases of a degeneration point, with gm3 Rs and the post-amplifier's gain."""
    block = Block(sizing)
    jobs = [full_job(block, case, runs / case) for case, _ in ACCEPTANCE]
    results = run_all(jobs)
    rows = []
    for (case, check), job, figures in zip(ACCEPTANCE, jobs, results):
        frequency, data = response(job.folder)
        current = figures["id_m3"]
        rs = figures["op_s3"] / current
        rl = (CASES[case].vdd - figures["op_n2"]) / current
        gain = decibels(frequency, data["zn2"]) - decibels(frequency, data["zn1"])
        row = {"case": case, "gm": figures["gm_m3"] * 1e3, "rs": rs, "rl": rl, "loop": figures["gm_m3"] * rs,
               "ratio": 20 * math.log10(rl / rs), "gain": gain}
        row["short"] = row["gain"] - row["ratio"]
        if check == "bandwidth":
            value = ghz(bandwidth(frequency, data["zout"]))
            row.update(check=f"bandwidth {value:.2f} GHz", verdict=verdict(value, BANDWIDTH_GHZ),
                       limit=f"{BANDWIDTH_GHZ:g} GHz")
        else:
            value = decibels(frequency, data["zout"])
            row.update(check=f"Zt {value:.2f} dBΩ", verdict=verdict(value, TRANSIMPEDANCE_DBOHM),
                       limit=f"{TRANSIMPEDANCE_DBOHM:g} dBΩ")
        row["value"] = value
        rows.append(row)
    columns = [("case", "case", ""), ("figure", "check", ""), ("at least", "limit", ""), ("verdict", "verdict", ""),
               ("gm3 (mS)", "gm", ".2f"), ("Rs (Ω)", "rs", ".1f"), ("RL (Ω)", "rl", ".1f"), ("gm3 Rs", "loop", ".2f"),
               ("RL/Rs (dB)", "ratio", ".2f"), ("post-amplifier gain (dB)", "gain", ".2f"),
               ("gain less RL/Rs (dB)", "short", ".2f")]
    gains = [row["gain"] for row in rows]
    title = (f"`{COMMAND} degeneration`: Rs and RL from M3's drain current and their DC drops, the gain "
             f"|v(n2)/v(n1)| at 100 MHz, which moves {max(gains) - min(gains):.2f} dB over these cases")
    return title, columns, rows


def diode(runs, sizing=SIZING):
    """The bias diode's voltage with the boost held on, with and without the switched diode width."""
    block = Block(sizing)
    held = ("wk", "wkb", "bk", "bkb")

    def keep(without=()):
        # the inverters whose outputs are wk, wkb, bk and bkb give way to sources
        return lambda instance, nets: instance not in without and not any(
            port.startswith("y") and net in held for port, net in nets.items())
    variants = {"held": block.part("tia_held", PORTS + held, keep()),
                "sink_only": block.part("tia_held", PORTS + held, keep(("boost_diode",)))}
    jobs = []
    for case in CORNERS:
        jobs.append(Job(runs / f"{case}_settled", deck(case, block.netlist(), elements(), "op\n" + probes(
            {"pb": "v(xdut.pb)", "wk": "v(xdut.wk)"})), ("pb", "wk")))
        for kind, netlist in variants.items():
            bench = elements("tia_held", extra=held) + "Vwk wk 0 {vdd}\nVwkb wkb 0 0\nVbk bk 0 {vdd}\nVbkb bkb 0 0\n"
            jobs.append(Job(runs / f"{case}_{kind}", deck(case, netlist, bench, "op\n" + probes(
                {"pb": "v(xdut.pb)"})), ("pb",)))
    results = iter(run_all(jobs))
    rows = []
    for case in CORNERS:
        settled, boosted, sink_only = next(results), next(results), next(results)
        if settled["wk"] > CASES[case].vdd / 2:
            raise StudyError(f"the one-shot still holds wk high at the operating point at {case}")
        row = {"case": case, "settled": settled["pb"] * 1e3, "boosted": boosted["pb"] * 1e3,
               "sink_only": sink_only["pb"] * 1e3}
        row["difference"] = row["boosted"] - row["settled"]
        row["sink_difference"] = row["sink_only"] - row["settled"]
        row["size"] = abs(row["difference"])
        row["verdict"] = verdict(row["size"], DIODE_MV, least=False)
        rows.append(row)
    high = worst(rows, "size", least=False)
    rows.append({**high, "case": f"worst ({high['case']})"})
    columns = [("corner", "case", ""), ("v(pb) settled (mV)", "settled", ".2f"),
               ("v(pb) boosted (mV)", "boosted", ".2f"), ("difference (mV)", "difference", ".3f"),
               (f"within {DIODE_MV:g} mV", "verdict", ""), ("sink boosted alone (mV)", "sink_only", ".2f"),
               ("its difference (mV)", "sink_difference", ".1f")]
    title = (f"`{COMMAND} diode`: boosted means wk and bk at vdd and wkb and bkb at 0 from sources with pd low, "
             "so the boost sink, the boost diode and the wake switch are on")
    return title, columns, rows


def wake_figures(time, out, pd, nb, g2, wk, operating_point, vdd):
    """Every figure of one wake run, times in ns and voltages in mV."""
    fall = pd_fall(time, pd)
    startup = last_outside(time, nb, nb[-1], STARTUP_MV / 1000, fall)
    through = swing_time(time, g2, fall)
    window = crossing(time, wk, vdd / 2, fall) - fall
    if window <= through:
        raise StudyError(f"the wake switch opens {window * 1e9:.2f} ns after pd falls, before the M2 gate has slewed")
    g2_final = float(g2[-1])
    swing = float(np.interp(fall, time, g2)) - g2_final
    opening = fall + window
    before = opening - BEFORE_OPENING_NS * 1e-9
    tau = fit_tau(time, g2, g2_final, fall + through, before, FIT_FLOOR_MV / 1000)
    start_error = float(np.interp(fall + through, time, g2)) - g2_final
    e0 = float(np.interp(before, time, g2)) - g2_final
    final = float(out[-1])
    band = BAND * abs(final)
    after = time >= opening
    kick = float(np.max(np.abs(out[after] - final)))
    recovery = last_outside(time, out, final, band, opening)
    measured = wake_ns(time, out, pd, operating_point)
    predicted, settle = predicted_wake(window, startup, through - startup, tau, start_error, band, kick > band)
    return {"startup": startup * 1e9, "through": through * 1e9, "slew": (through - startup) * 1e9,
            "swing": swing * 1e3, "tau": tau * 1e9,
            "window": window * 1e9, "start_error": start_error * 1e3, "e0": e0 * 1e3, "kick": kick * 1e3,
            "band": band * 1e3, "recovery": recovery * 1e9, "wake": measured, "predicted": predicted * 1e9,
            "settle": settle * 1e9}


def wake(runs, sizing=SIZING):
    """The wake transient at every corner and at the supply crossings, against the wake budget's terms."""
    block = Block(sizing)
    cases = tuple(CORNERS) + ("ss_cold_1v14", "ff_hot_1v14", "ss_cold_1v26", "ff_hot_1v26")
    signals = ("v(out)", "v(pd)", "v(xdut.nb)", "v(xdut.g2)", "v(xdut.wk)")
    pulse = (f"pwl(0 {{vdd}} {PD_HIGH_NS:g}n {{vdd}} {PD_HIGH_NS + PD_EDGE_NS:g}n 0)")
    control = (f"tran {TRAN_STEP_PS:g}p {TRAN_STOP_NS:g}n 0 {TRAN_STEP_PS:g}p\nset wr_singlescale\nset wr_vecnames\n"
               f"option numdgt=10\nwrdata tran.txt {' '.join(signals)}\n")
    jobs = []
    for case in cases:
        jobs.append(full_job(block, case, runs / f"{case}_op", ac=False))
        jobs.append(Job(runs / f"{case}_tran", deck(case, block.netlist(), elements(pd=pulse, current="dc 0"),
                                                    control), (), ("tran.txt",)))
    results = run_all(jobs)
    rows = []
    for index, case in enumerate(cases):
        operating, tran = results[2 * index], jobs[2 * index + 1]
        data = read_columns(tran.folder / "tran.txt", ("time",) + signals, least=100)
        try:
            row = wake_figures(data["time"], *(data[name] for name in signals), operating["op_out"],
                               CASES[case].vdd)
        except (MeasureError, StudyError) as error:
            raise StudyError(f"wake at {case}: {error}") from None
        row["case"] = case
        row["kicked"] = "outside" if row["kick"] > row["band"] else "inside"
        row["window_rule"] = ("met" if row["settle"] < row["window"] <= WAKE_NS - row["recovery"] else "missed")
        row["verdict"] = verdict(row["wake"], WAKE_NS, least=False)
        row["ratio"] = row["predicted"] / row["wake"]
        rows.append(row)
    slow = worst(rows, "wake", least=False)
    rows.append({**slow, "case": f"worst ({slow['case']})"})
    columns = [("case", "case", ""), ("start-up (ns)", "startup", ".2f"), ("g2 at 90 % (ns)", "through", ".2f"),
               ("slew (ns)", "slew", ".2f"),
               ("g2 swing (mV)", "swing", ".0f"), ("tau (ns)", "tau", ".2f"),
               ("E at slew end (mV)", "start_error", ".1f"), ("window (ns)", "window", ".2f"),
               ("E0 1 ns before opening (mV)", "e0", ".2f"), ("kick (mV)", "kick", ".2f"), ("band (mV)", "band", ".2f"),
               ("kick against band", "kicked", ""), ("recovery (ns)", "recovery", ".2f"),
               ("settle (ns)", "settle", ".2f"), ("window rule", "window_rule", ""),
               ("wake predicted (ns)", "predicted", ".2f"), ("wake measured (ns)", "wake", ".2f"),
               ("predicted / measured", "ratio", ".2f"), (f"at most {WAKE_NS:g} ns", "verdict", "")]
    title = (f"`{COMMAND} wake`: pd high {PD_HIGH_NS:g} ns then a {PD_EDGE_NS * 1000:g} ps fall, "
             f"{CPD * 1e15:g} fF at in, {CLOAD * 1e15:g} fF at out. Slew runs from the end of start-up to the "
             "M2 gate's 90 % point and is negative where the gate gets there first. Settle is start-up + slew + "
             f"tau ln({GATE_TO_OUT:g} |E at slew end| / band), the window rule is settle < window <= "
             f"{WAKE_NS:g} ns - recovery, and the predicted wake is the larger of window and settle where the "
             "kick leaves the band")
    return title, columns, rows


def noise(runs, sizing=SIZING):
    """Input-referred noise to each corner's own bandwidth, split by source."""
    block = Block(sizing)
    fulls = [full_job(block, case, runs / f"{case}_ac") for case in CORNERS]
    run_all(fulls)
    bandwidths = {}
    for case, job in zip(CORNERS, fulls):
        frequency, data = response(job.folder, ("zout",))
        bandwidths[case] = bandwidth(frequency, data["zout"])
    sink = block.device("sink", "out").name
    jobs = []
    for case in CORNERS:
        control = (f"noise v(out) Iin dec 100 {NOISE_START_HZ:g} {bandwidths[case]:.6g} 1\nsetplot noise2\n"
                   "print inoise_total\nset filetype=ascii\nwrite noise2.raw\n")
        jobs.append(Job(runs / f"{case}_noise", deck(case, block.netlist(), elements(), control),
                        ("inoise_total",), ("noise2.raw",)))
    results = run_all(jobs)
    rows = []
    for case, job, figures in zip(CORNERS, jobs, results):
        vectors = read_raw(job.folder / "noise2.raw")
        prefix = "inoise_total_"
        names = [name for name in vectors if name.startswith(prefix)]
        devices = {name[len(prefix):]: float(vectors[name][0]) for name in names
                   if any(other.startswith(name + "_") for other in names)}
        groups = noise_groups(devices, sink, figures["inoise_total"])
        row = {"case": case, "bw": ghz(bandwidths[case]), "total": figures["inoise_total"] * 1e6}
        row.update({name: value * 1e6 for name, value in groups.items()})
        row["verdict"] = verdict(row["total"], NOISE_UA, least=False)
        rows.append(row)
    high = worst(rows, "total", least=False)
    rows.append({**high, "case": f"worst ({high['case']})"})
    columns = [("corner", "case", ""), ("bandwidth (GHz)", "bw", ".2f"), ("total (uA rms)", "total", ".3f"),
               (f"at most {NOISE_UA:g} uA", "verdict", "")]
    columns += [(f"{name} (uA)", name, ".3f") for name, _ in NOISE_GROUPS] + [(f"{REST} (uA)", REST, ".3f")]
    title = (f"`{COMMAND} noise`: ngspice's input-referred noise integrated from {NOISE_START_HZ / 1e6:g} MHz to "
             "each corner's bandwidth, each group's share in rms, the groups adding in quadrature")
    return title, columns, rows


COMMANDS = {"backend": backend, "input_stages": input_stages, "reference": reference, "dc_stack": dc_stack,
            "degeneration": degeneration, "diode": diode, "wake": wake, "noise": noise}


def study(name, runs, sizing=SIZING, **options):
    """Run one subcommand and return its printed table and its rows."""
    if name not in COMMANDS:
        raise StudyError(f"unknown study '{name}', known: {', '.join(COMMANDS)}")
    title, columns, rows = COMMANDS[name](Path(runs) / name, sizing, **options)
    return render(title, columns, rows), rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run one table of the sizing study.")
    parser.add_argument("name", choices=sorted(COMMANDS))
    parser.add_argument("--runs", default="build/study", help="folder for the run folders")
    parser.add_argument("--sigma-mv", type=float, help="dc_stack only: sigma of the output's DC spread, in mV")
    arguments = parser.parse_args(argv)
    options = {}
    if arguments.sigma_mv is not None:
        if arguments.name != "dc_stack":
            parser.error("--sigma-mv belongs to dc_stack")
        if not arguments.sigma_mv > 0:
            parser.error("--sigma-mv must be a positive number of mV")
        options["sigma_mv"] = arguments.sigma_mv
    try:
        text, _ = study(arguments.name, arguments.runs, **options)
    except (StudyError, SimulationError, SizingError, MeasureError) as error:
        print(f"{arguments.name} failed: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
