"""IR drop from the supply pins and gm·R of the source wiring, at one corner of signoff's dc bench.

The bench's deck runs again on a copy, with its analyses replaced by one
operating point that prints the voltage of every supply terminal inside the
extracted subcircuit, and the gm and drain current of every finger of M1, M2,
M3 and the sink. A terminal's drop is its distance from its pin, and gm·R is
a device's gm, summed over its fingers, times the effective resistance of its
source wiring from the same netlist.

    python -m horizon_rx.measure.ir_drop RUN_FOLDER OUTPUT_FOLDER [--every]

RUN_FOLDER is one corner's folder of signoff's dc bench (run.sp and cells.spice).
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..sizing.devices import SimulationError, SizingError
from ..sizing.simulate import run
from . import source_wiring
from .source_wiring import LOOPS, MOS_MODELS, PATHS, SourceWiringError, fingers, loop_ohms, net_of

DROP_LIMIT_MV = 5.0
GM_R_LIMIT = 0.02
SUPPLIES = ("vdd", "vss")

# the device of each gm·R row and the path of its source wiring, or for M3 the whole
# loop through Rs or Cs back to the vss pin
GM_R_PATHS = (("M1", "vss-m1"), ("M2", "vdd-m2"), ("M3", "m3-rs-vss"), ("M3", "m3-cs-vss"), ("sink", "vss-sink"))
GM_DEVICES = ("M1", "M2", "M3", "sink")

# the terminal groups of the drop table, in its order
GROUPS = ("M1 sources", "M2 sources", "sink sources", "M4 drain", "RL vdd end", "Rs vss end",
          "other MOS on vdd", "other MOS on vss")
ROLE_GROUPS = {"M1": "M1 sources", "M2": "M2 sources", "sink": "sink sources", "M4": "M4 drain"}
# the limit binds at the sources; the follower's drain and the resistors' supply ends
# are reported beside them
REPORTED = ("M4 drain", "RL vdd end", "Rs vss end")


class IrDropError(ValueError):
    pass


# deck

@dataclass(frozen=True)
class Terminal:
    group: str
    device: str
    node: str

    @property
    def net(self):
        return net_of(self.node)


def supply_terminals(netlist):
    """Every drain or source of a MOS on a supply net, and the supply ends of RL and Rs."""
    roles = {}
    for role in ROLE_GROUPS:
        for device in fingers(netlist, role):
            roles[device.name] = role
    found = []
    for device in netlist.devices:
        if device.model in MOS_MODELS:
            role = roles.get(device.name)
            for node in sorted(set(device.ends)):
                if net_of(node) not in SUPPLIES:
                    continue
                group = ROLE_GROUPS[role] if role else f"other MOS on {net_of(node)}"
                found.append(Terminal(group, device.name, node))
    for role, net in (("RL", "vdd"), ("Rs", "vss")):
        for device in fingers(netlist, role):
            found.extend(Terminal(f"{role} {net} end", device.name, node)
                         for node in device.ends if net_of(node) == net)
    return found


def instance(deck, cell):
    """The name of the deck's instance of `cell` and the deck node on each of its ports, in order."""
    found = []
    for line in deck.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        words = [field for field in fields if "=" not in field]
        if words[-1].lower() == cell:
            found.append((words[0].lower(), [word.lower() for word in words[1:-1]]))
    if len(found) != 1:
        raise IrDropError(f"the deck instantiates {cell} {len(found)} times, not once")
    return found[0]


def without_control(deck):
    """The deck with its .control blocks and its .end left out."""
    kept, inside = [], False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            kept.append(line)
    if inside:
        raise IrDropError("the deck opens a .control block that it does not close")
    return "\n".join(kept)


class Probes:
    """The ngspice expressions of node voltages and device figures inside one instance."""

    def __init__(self, name, ports, nodes):
        if len(ports) != len(nodes):
            raise IrDropError(f"{name} has {len(nodes)} nodes for {len(ports)} ports")
        self.name, self.ports = name, dict(zip(ports, nodes))

    def voltage(self, node):
        """v() of an inner node; a port is the deck's node, and ground is None."""
        if node in self.ports:
            outside = self.ports[node]
            return None if outside in ("0", "gnd") else f"v({outside})"
        return f"v({self.name}.{node})"

    def figure(self, device, quantity):
        # The kit's MOS is a subcircuit around one instance named after its model.
        return f"@n.{self.name}.{device.name}.n{device.model}[{quantity}]"


def deck(original, netlist, terminals):
    """The copied deck with one operating point that prints every probe, and the probes' names."""
    if not re.search(r"^\.include\s+cells\.spice", original, re.M | re.I):
        raise IrDropError("the deck does not include cells.spice")
    name, nodes = instance(original, netlist.name)
    probes = Probes(name, netlist.ports, nodes)
    voltages = {node: probes.voltage(node) for node in {terminal.node for terminal in terminals} | set(SUPPLIES)}
    figures = {}
    for role in GM_DEVICES:
        for device in fingers(netlist, role):
            for quantity in ("gm", "ids"):
                figures[device.name, quantity] = probes.figure(device, quantity)
    printed = sorted({value for value in voltages.values() if value} | set(figures.values()))
    control = [".control", "set numdgt=12", "op", *(f"print {expression}" for expression in printed), ".endc", ".end"]
    return without_control(original) + "\n" + "\n".join(control) + "\n", voltages, figures


# figures

@dataclass(frozen=True)
class Drop:
    terminal: Terminal
    millivolts: float


@dataclass(frozen=True)
class Product:
    device: str
    path: str
    gm: float
    ohms: float
    parts: tuple = ()     # (path, ohms) of each part of a loop

    @property
    def value(self):
        return self.gm * self.ohms


@dataclass(frozen=True)
class Current:
    """A device's drain current from the operating point against the drops at its sources."""

    device: str
    path: str
    amperes: float
    ohms: float
    weighted_mv: float
    worst_mv: float

    @property
    def expected_mv(self):
        return 1e3 * self.amperes * self.ohms


@dataclass
class Report:
    drops: list
    products: list
    currents: list
    amperes: dict


PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def printed(text):
    """Every 'expression = value' line of ngspice's output, expressions in lower case."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def value(results, expression):
    if expression is None:
        return 0.0
    key = expression.lower()
    if key not in results:
        raise IrDropError(f"ngspice printed no {expression}")
    return results[key]


def product(device, key, gm, rows):
    """gm·R of a device over one path, or over the sum of a loop's paths."""
    if key in LOOPS:
        parts, total = loop_ohms(rows, key)
        return Product(device, key, gm, total, parts)
    found = [row.ohms for row in rows if row.path.key == key]
    if not found:
        raise IrDropError(f"the path {key} was not measured")
    return Product(device, key, gm, found[0])


def drops(terminals, voltages, results):
    pins = {net: value(results, voltages[net]) for net in SUPPLIES}
    found = []
    for terminal in terminals:
        at = value(results, voltages[terminal.node])
        difference = pins["vdd"] - at if terminal.net == "vdd" else at - pins["vss"]
        found.append(Drop(terminal, 1e3 * difference))
    return found


def device_sums(netlist, figures, results, quantity):
    sums = {}
    for role in GM_DEVICES:
        total = 0.0
        for device in fingers(netlist, role):
            figure = value(results, figures[device.name, quantity])
            if figure <= 0:
                raise IrDropError(f"{role} finger {device.name} has a {quantity} of {figure}, not a positive one")
            total += figure
        sums[role] = total
    return sums


def source_currents(netlist, figures, results, found, ohms):
    """Each input device's drain current times its path resistance, beside the drops at its
    sources weighted by each finger's current."""
    rows = []
    for role, key in (("M1", "vss-m1"), ("M2", "vdd-m2")):
        net = PATHS[key].net
        by_node = {}
        for device in fingers(netlist, role):
            node = next(end for end in device.ends if net_of(end) == net)
            by_node[node] = by_node.get(node, 0.0) + value(results, figures[device.name, "ids"])
        at = {drop.terminal.node: drop.millivolts for drop in found if drop.terminal.group == ROLE_GROUPS[role]}
        total = sum(by_node.values())
        weighted = sum(current * at[node] for node, current in by_node.items()) / total
        rows.append(Current(role, key, total, ohms[key], weighted, max(at.values(), key=abs)))
    return rows


def measure(run_folder, output):
    run_folder, output = Path(run_folder), Path(output)
    for name in ("run.sp", "cells.spice"):
        if not (run_folder / name).is_file():
            raise IrDropError(f"{run_folder} has no {name}")
    netlist = source_wiring.read(run_folder / "cells.spice")
    terminals = supply_terminals(netlist)
    text, voltages, figures = deck((run_folder / "run.sp").read_text(), netlist, terminals)
    rows = source_wiring.measure(netlist)
    ohms = {row.path.key: row.ohms for row in rows}

    output.mkdir(parents=True, exist_ok=True)
    (output / "cells.spice").write_text((run_folder / "cells.spice").read_text())
    run(text, output)
    results = printed((output / "run.log").read_text())

    found = drops(terminals, voltages, results)
    gm = device_sums(netlist, figures, results, "gm")
    products = [product(role, key, gm[role], rows) for role, key in GM_R_PATHS]
    return Report(found, products, source_currents(netlist, figures, results, found, ohms),
                  device_sums(netlist, figures, results, "ids"))


# judgement

def worst(items, key):
    """The item of the greatest magnitude of `key`, the first of equals."""
    if not items:
        raise IrDropError("nothing to judge")
    return max(items, key=lambda item: abs(key(item)))


def grouped(found):
    groups = {}
    for drop in found:
        groups.setdefault(drop.terminal.group, []).append(drop)
    return [(group, groups[group]) for group in GROUPS if group in groups]


def misses(report):
    """Every drop and gm·R over its limit; a group of the table with no terminal is a miss too."""
    found = []
    groups = dict(grouped(report.drops))
    for group in GROUPS[:6]:
        if group not in groups:
            found.append(f"no terminal of {group} was measured")
    for group, members in groups.items():
        drop = worst(members, lambda item: item.millivolts)
        if group not in REPORTED and abs(drop.millivolts) > DROP_LIMIT_MV:
            found.append(f"{group}: {drop.millivolts:.2f} mV at {drop.terminal.device} {drop.terminal.node}, "
                         f"over {DROP_LIMIT_MV:g} mV")
    if not report.products:
        found.append("no gm·R was measured")
    for item in report.products:
        if item.value > GM_R_LIMIT:
            found.append(f"{item.device} over {item.path}: gm·R {item.value:.4f}, over {GM_R_LIMIT:g}")
    return found


def print_every(report, stream=None):
    print(f"{'terminals':<18} {'device':<8} {'node':<28} {'mV':>8}", file=stream)
    for drop in sorted(report.drops, key=lambda item: -abs(item.millivolts)):
        terminal = drop.terminal
        print(f"{terminal.group:<18} {terminal.device:<8} {terminal.node:<28} {drop.millivolts:8.3f}", file=stream)
    print(file=stream)


def print_report(report, stream=None):
    print(f"IR drop from the pins, limit {DROP_LIMIT_MV:g} mV at the sources, "
          f"reported only at {', '.join(REPORTED)}", file=stream)
    print(f"{'terminals':<18} {'count':>5} {'worst mV':>9}  at", file=stream)
    for group, members in grouped(report.drops):
        drop = worst(members, lambda item: item.millivolts)
        print(f"{group:<18} {len(members):>5} {drop.millivolts:9.2f}  {drop.terminal.device} {drop.terminal.node}",
              file=stream)
    print(f"\ngm·R of the source wiring, limit {GM_R_LIMIT:g}", file=stream)
    print(f"{'device':<6} {'path':<10} {'gm mS':>7} {'ohms':>8} {'gm·R':>7}  parts", file=stream)
    for found in report.products:
        parts = " + ".join(f"{part} {ohms:.3f}" for part, ohms in found.parts)
        print(f"{found.device:<6} {found.path:<10} {1e3 * found.gm:7.2f} {found.ohms:8.3f} "
              f"{found.value:7.4f}  {parts}".rstrip(), file=stream)
    print("\ndrain current times path resistance, beside the drops at the sources", file=stream)
    print(f"{'device':<6} {'path':<9} {'mA':>6} {'R·I mV':>7} {'weighted mV':>12} {'worst mV':>9}", file=stream)
    for current in report.currents:
        print(f"{current.device:<6} {current.path:<9} {1e3 * current.amperes:6.3f} {current.expected_mv:7.2f} "
              f"{current.weighted_mv:12.2f} {current.worst_mv:9.2f}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.ir_drop", description=__doc__.split("\n\n")[0])
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("--every", action="store_true", help="list the drop at every supply terminal")
    arguments = parser.parse_args(argv)
    try:
        report = measure(arguments.run_folder, arguments.output)
        found = misses(report)
    except (IrDropError, SourceWiringError, SimulationError, SizingError) as error:
        print(f"ir_drop: {error}", file=sys.stderr)
        return 1
    if arguments.every:
        print_every(report)
    print_report(report)
    if found:
        print(f"\nIR drop and gm·R: {len(found)} over the limits", file=sys.stderr)
        for miss in found:
            print(f"  {miss}", file=sys.stderr)
        return 1
    print("\nIR drop and gm·R: every terminal and path within the limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
