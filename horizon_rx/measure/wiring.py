"""Bandwidth that each net's extracted wiring capacitance costs.

One corner of signoff's ac bench on the extracted netlist is run again with
the capacitors of one net left out, once per net, once with every capacitor
left out and once unchanged. A net's share is the bandwidth its
capacitance costs, over the bandwidth that all wiring capacitance costs.

    python -m horizon_rx.measure.wiring RUN_FOLDER OUTPUT_FOLDER NET [NET ...]

RUN_FOLDER is one corner's folder of signoff's ac bench (run.sp and
cells.spice). Each variant runs in its own folder under OUTPUT_FOLDER.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..sizing.simulate import SimulationError, run
from .capacitance import node_net

UNCHANGED, EVERY = "unchanged", "every"
WORKERS = 4


class WiringError(ValueError):
    pass


def is_capacitor(fields):
    return bool(fields) and fields[0][0] in "Cc"


def without(text, nets):
    """The netlist with every capacitor on one of `nets` left out of its last subcircuit, the
    extracted cell; None for `nets` leaves out all of that cell's capacitors. Capacitors
    of subcircuits defined before it belong to devices and stay."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if not starts:
        raise WiringError("the netlist defines no subcircuit")
    kept, dropped = lines[:starts[-1]], 0
    for line in lines[starts[-1]:]:
        fields = line.split()
        if is_capacitor(fields):
            if len(fields) < 4:
                raise WiringError(f"a capacitor line has fewer than four fields: {line!r}")
            if nets is None or node_net(fields[1]) in nets or node_net(fields[2]) in nets:
                dropped += 1
                continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def variants(text, nets):
    """label -> netlist, for the unchanged netlist, each net, and no capacitor at all."""
    found = {UNCHANGED: text}
    for net in nets:
        changed, dropped = without(text, {net.lower()})
        if not dropped:
            raise WiringError(f"the extracted netlist has no capacitor on {net}")
        found[net] = changed
    found[EVERY], _ = without(text, None)
    return found


def shares(bandwidth):
    """Per label: the bandwidth, what leaving its capacitors out gains, and that gain's
    share of the gain with every capacitor left out."""
    for label in (UNCHANGED, EVERY):
        if label not in bandwidth:
            raise WiringError(f"no bandwidth for the {label} netlist")
    base = bandwidth[UNCHANGED]
    total = bandwidth[EVERY] - base
    if total <= 0:
        raise WiringError(f"leaving every capacitor out gains {total:.3f} GHz, so no share can be given")
    return {label: (value, value - base, (value - base) / total) for label, value in bandwidth.items()}


def measure(run_folder, output, nets, workers=WORKERS):
    run_folder, output = Path(run_folder), Path(output)
    for name in ("run.sp", "cells.spice"):
        if not (run_folder / name).is_file():
            raise WiringError(f"{run_folder} has no {name}")
    deck = (run_folder / "run.sp").read_text()
    if not re.search(r"^\.include\s+cells\.spice", deck, re.M | re.I):
        raise WiringError(f"{run_folder / 'run.sp'} does not include cells.spice")
    netlists = variants((run_folder / "cells.spice").read_text(), nets)

    def one(label):
        folder = output / label
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(netlists[label])
        return label, run(deck, folder, expect=("bw_ghz",))["bw_ghz"]

    with ThreadPoolExecutor(workers) as pool:
        return shares(dict(pool.map(one, netlists)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.wiring")
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        table = measure(args.run_folder, args.output, args.nets)
    except (WiringError, SimulationError) as error:
        sys.exit(f"wiring: {error}")
    print(f"{'capacitors left out':22s} {'bandwidth GHz':>14s} {'gain GHz':>9s} {'share':>6s}")
    for label, (value, gain, share) in table.items():
        name = {UNCHANGED: "none", EVERY: "all"}.get(label, f"on {label}")
        print(f"{name:22s} {value:14.3f} {gain:9.3f} {share:6.0%}")


if __name__ == "__main__":
    main()
