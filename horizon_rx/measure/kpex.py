"""KLayout-PEX netlist of the front-end, and signoff's benches run again on it.

`netlist` turns the SPICE netlist that KLayout-PEX writes into one that the
benches can include in place of signoff's cells.spice: the ports in signoff's
order, node names that ngspice reads, and the transistors and poly resistors
marked as laid out like Magic's.  `rerun` copies signoff's decks of the chosen benches and
corners, runs each with the new netlist on one ngspice thread, and prints every
figure next to the same figure from signoff's run.

    python -m horizon_rx.measure.kpex netlist KPEX_NETLIST OUTPUT [--ports in out pd vdd vss]
    python -m horizon_rx.measure.kpex rerun SIGNOFF_CELL_FOLDER NETLIST OUTPUT_FOLDER
        [--benches ac dc] [--corners tt ss_hot ...] [--jobs 2] [--limits signoff/tia.limits.toml]
        [--flag 5]

By default `rerun` runs ac and dc at every corner of the limits file. A figure
that moves by more than the --flag percentage is marked; figures in dB are
compared in dB and never marked.
"""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .wake import MeasureError
from .wake_runs import run_figures, worst

PORTS = ("in", "out", "pd", "vdd", "vss")
BENCHES = ("ac", "noise", "dc", "wake")
DEFAULT_BENCHES = ("ac", "dc")
LIMITS = "signoff/tia.limits.toml"
JOBS = 2
FLAG_PERCENT = 5.0
LOADS = "cload_50f_cpd_100f"
LOADS_WHERE = "cload=50f cpd=100f"
KIT = "ihp-sg13g2"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
POST_LAYOUT_RESISTORS = ("rppd", "rsil", "rhigh")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ExtractionError(ValueError):
    pass


# netlist

def node_name(text):
    """A KLayout-PEX node name as ngspice reads it.

    KLayout names an unlabelled net $12 and writes it as \\$12, and ngspice
    takes a '$' after a blank as the start of a comment.  The leading '$' of
    a net becomes 'net' and any later '$' an 'x', so \\$12.$3.Metal1 reads
    net12.x3.Metal1.  The net stays the part before the first dot."""
    text = text.replace("\\", "")
    if text.startswith("$"):
        text = "net" + text[1:]
    return text.replace("$", "x")


def statements(text):
    """Lines of a SPICE netlist with continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ExtractionError("the netlist opens with a continuation line")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def convert(text, ports=PORTS, source="netlist"):
    """signoff's form of a flat KLayout-PEX netlist: the text of one subcircuit with `ports` in order."""
    lines = statements(text)
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ExtractionError(f"{source} holds {len(heads)} subcircuits, not one flat one")
    name, *found = heads[0].split()[1:]
    missing = [port for port in ports if port not in found]
    if missing:
        raise ExtractionError(f"{source} has no port {', '.join(missing)} on subcircuit {name}")

    body = []
    for line in lines:
        lowered = line.lower()
        if lowered.startswith((".subckt", ".ends", ".end")):
            continue
        fields = line.split()
        kind = fields[0][0].upper()
        if kind in "RC":
            if len(fields) != 4:
                raise ExtractionError(f"{source}: '{line}' is not name, two nodes and a value")
            body.append(" ".join([fields[0], node_name(fields[1]), node_name(fields[2]), fields[3]]))
        elif kind == "X":
            parameters = [field for field in fields[1:] if "=" in field]
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 3:
                raise ExtractionError(f"{source}: '{line}' has no nodes and model")
            *nodes, model = words
            # Magic marks every laid-out transistor so, and the kit's models expect it.
            if model in MOS_MODELS:
                parameters.append("pre_layout=0")
            # The extraction already holds the contact bar of each rppd head, so the
            # model must leave out its own share of the head (rqrc), as it does for Magic.
            if model in POST_LAYOUT_RESISTORS:
                parameters = [field for field in parameters if not field.lower().startswith("postsim=")]
                parameters.append("postsim=1")
            instance = "X" + fields[0][1:].replace("$", "")
            body.append(" ".join([instance, *map(node_name, nodes), model, *parameters]))
        else:
            raise ExtractionError(f"{source}: '{line}' is not a resistor, capacitor or subcircuit")
    return "\n".join([f"* {name}, extracted by KLayout-PEX", f".subckt {name} {' '.join(ports)}",
                      *body, f".ends {name}", ""])


def write_netlist(source, output, ports=PORTS):
    source = Path(source)
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"cannot read {source}: {error}") from None
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(convert(text, ports, source.name))


# benches

def read_limits(limits):
    path = Path(limits)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ExtractionError(f"cannot read the limits {path}: {error}") from None


def spec_rows(limits):
    """(row, bench, figure, unit) of each corner row of the limits file, in its order."""
    rows = []
    for spec in read_limits(limits).get("spec", []):
        if "samples" in spec or "." not in spec.get("figure", ""):
            continue
        bench, figure = spec["figure"].split(".", 1)
        rows.append((spec["name"], bench, figure, spec.get("unit", "")))
    return rows


def limit_corners(limits):
    """The corner names of the limits file, in its order."""
    names = [corner.get("name") for corner in read_limits(limits).get("corner", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise ExtractionError(f"{limits} names no corners, or a corner without a name")
    return names


def change(before, after, unit):
    """The move from signoff's figure to this run's, in dB for dB figures and in percent otherwise,
    or None when either is missing or signoff's is zero."""
    if before is None or after is None:
        return None
    if unit.lower().startswith("db"):
        return after - before
    return 100 * (after - before) / before if before else None


def flagged(before, after, unit, percent=FLAG_PERCENT):
    moved = change(before, after, unit)
    return moved is not None and not unit.lower().startswith("db") and abs(moved) > percent


def signoff_values(cell_folder):
    """{(row, where): value} of signoff's values.csv."""
    path = Path(cell_folder) / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle)}
    except (OSError, KeyError, ValueError) as error:
        raise ExtractionError(f"cannot read signoff's figures {path}: {error}") from None


def spiceinit(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    path = root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise ExtractionError(f"no {KIT} .spiceinit under PDK_ROOT ({root})")
    return path.read_text() + "set num_threads=1\n"


def run_bench(deck_folder, folder, bench, netlist, init):
    """Figures of one bench at one corner, run in `folder` with `netlist` as its cells."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(deck_folder / "run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n" + netlist)
    (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    if bench == "wake":
        try:
            figures["wake_ns"] = worst(run_figures(folder))
        except MeasureError as error:
            raise ExtractionError(f"{folder}: {error}") from None
    return figures, time.monotonic() - start


def rerun(cell_folder, netlist_path, output, benches=DEFAULT_BENCHES, corners=None, jobs=JOBS, limits=LIMITS):
    """(row, corner, unit, signoff's figure, this run's figure) for every row, and the seconds of each run.

    `corners` None means every corner of the limits file."""
    cell_folder, output = Path(cell_folder), Path(output)
    known = limit_corners(limits)
    corners = list(known if corners is None else corners)
    unknown = [corner for corner in corners if corner not in known]
    if unknown:
        raise ExtractionError(f"{', '.join(unknown)} is no corner of {limits}; the corners are {', '.join(known)}")
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        raise ExtractionError(f"no bench {', '.join(unknown)}; the benches are {', '.join(BENCHES)}")
    if jobs < 1:
        raise ExtractionError(f"{jobs} jobs cannot run anything")
    try:
        netlist = Path(netlist_path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"cannot read the netlist {netlist_path}: {error}") from None
    init = spiceinit()
    values = signoff_values(cell_folder)
    rows_of_limits = spec_rows(limits)
    runs = {}
    for bench in benches:
        for corner in corners:
            deck = cell_folder / "spec" / bench / f"{corner}_{LOADS}"
            if not (deck / "run.sp").is_file():
                raise ExtractionError(f"signoff's run has no deck {deck / 'run.sp'}")
            runs[bench, corner] = deck

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run_bench, deck, output / key[0] / f"{key[1]}_{LOADS}", key[0], netlist, init)
                   for key, deck in runs.items()}
        results = {key: future.result() for key, future in futures.items()}

    rows = []
    for row, bench, figure, unit in rows_of_limits:
        if bench not in benches:
            continue
        for corner in corners:
            before = values.get((row, f"{corner} {LOADS_WHERE}"))
            after = results[bench, corner][0].get(figure)
            rows.append((row, corner, unit, before, after))
    seconds = {key: result[1] for key, result in results.items()}
    return rows, seconds


def report(rows, seconds, percent=FLAG_PERCENT, stream=None):
    """Print the rows side by side; True when every figure was found on both sides."""
    print(f"{'row':<20} {'corner':<8} {'signoff':>10} {'klayout':>10} {'change':>9}", file=stream)
    complete = True
    for row, corner, unit, before, after in rows:
        moved = change(before, after, unit)
        complete &= before is not None and after is not None
        if moved is None:
            shown = ""
        elif unit.lower().startswith("db"):
            shown = f"{moved:+.2f} dB"
        else:
            shown = f"{moved:+.1f} %"
        mark = f"  over {percent:g} %" if flagged(before, after, unit, percent) else ""
        print(f"{row:<20} {corner:<8} {number(before):>10} {number(after):>10} {shown:>9}{mark}", file=stream)
    for (bench, corner), spent in sorted(seconds.items()):
        print(f"run {bench} {corner}: {spent:.0f} s", file=stream)
    return complete


def number(value):
    return "missing" if value is None else f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.kpex", description=__doc__.split("\n\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    convert_parser = commands.add_parser("netlist", help="signoff's form of a KLayout-PEX netlist")
    convert_parser.add_argument("source")
    convert_parser.add_argument("output")
    convert_parser.add_argument("--ports", nargs="+", default=list(PORTS))
    rerun_parser = commands.add_parser("rerun", help="signoff's benches on another netlist")
    rerun_parser.add_argument("cell_folder", help="signoff's run folder of the cell, holding spec/")
    rerun_parser.add_argument("netlist")
    rerun_parser.add_argument("output")
    rerun_parser.add_argument("--benches", nargs="+", default=list(DEFAULT_BENCHES))
    rerun_parser.add_argument("--corners", nargs="+", help="corners of the limits file; every one by default")
    rerun_parser.add_argument("--jobs", type=int, default=JOBS)
    rerun_parser.add_argument("--limits", default=LIMITS)
    rerun_parser.add_argument("--flag", type=float, default=FLAG_PERCENT, metavar="PERCENT",
                              help="mark a figure that moves by more than this")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlist":
            write_netlist(arguments.source, arguments.output, arguments.ports)
            return 0
        rows, seconds = rerun(arguments.cell_folder, arguments.netlist, arguments.output,
                              arguments.benches, arguments.corners, arguments.jobs, arguments.limits)
    except ExtractionError as error:
        print(f"kpex: {error}", file=sys.stderr)
        return 1

    if not report(rows, seconds, arguments.flag):
        print("kpex: a figure is missing on one side", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
