"""Effective resistance of the front-end's supply and source wiring in an extracted netlist.

Each path runs inside one net, between the supply pin or the terminals of one
device and the terminals of another. All fingers of a device are joined into
one node, and the path's resistance is found by a nodal solve over every
wiring resistor of the net, the mega-ohm paths through the substrate and the
wells included. `branches` lists the resistors that carry most of a path's
current, beside which a hand estimate from squares and cuts can be set.

    python -m horizon_rx.measure.source_wiring NETLIST [--branches PATH] [--count N]
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# One BLAS thread, unless numpy is already loaded: the solves are small, and on
# a busy machine a pool of threads made each of them take about a second.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402


class SourceWiringError(ValueError):
    pass


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NODE_COUNTS = {**{model: 4 for model in MOS_MODELS}, "rppd": 3, "cap_cmim": 2}
PIN = "pin"


# netlist

@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    ohms: float


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple

    @property
    def ends(self):
        """The nodes that carry the device's current: drain and source, or both ends."""
        if self.model in MOS_MODELS:
            return (self.nodes[0], self.nodes[2])
        return self.nodes[:2]


@dataclass
class Netlist:
    name: str
    ports: tuple
    resistors: list
    devices: list


def net_of(node):
    return node.split("__", 1)[0]


def statements(text, source):
    """(line number, text) of each statement, comments dropped and continuations joined."""
    found = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise SourceWiringError(f"{source} line {number} continues a statement that does not exist")
            start, previous = found[-1]
            found[-1] = (start, previous + " " + line[1:].strip())
        else:
            found.append((number, line))
    return found


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")


def ohms(text, where):
    """A resistance such as 4.5, 1.2k or 1e15; trailing letters other than a scale are refused."""
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise SourceWiringError(f"{where}: '{text}' is not a SPICE number")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value) or value < 0:
        raise SourceWiringError(f"{where}: a resistance of {text} is negative or out of range")
    return value


def parse(text, source="netlist"):
    """The one subcircuit of an extracted netlist, every node name in lower case."""
    name, ports, resistors, devices = None, None, [], []
    for number, line in statements(text, source):
        where = f"{source} line {number}"
        fields = line.lower().split()
        keyword = fields[0]
        if keyword == ".subckt":
            if name is not None:
                raise SourceWiringError(f"{where}: a second subcircuit, so the netlist is not flat")
            if len(fields) < 3:
                raise SourceWiringError(f"{where}: a subcircuit without ports")
            name, ports = fields[1], tuple(fields[2:])
        elif keyword in (".ends", ".end"):
            continue
        elif name is None:
            raise SourceWiringError(f"{where}: '{line}' stands outside the subcircuit")
        elif keyword[0] == "r":
            if len(fields) != 4:
                raise SourceWiringError(f"{where}: resistor '{line}' is not name, two nodes and value")
            resistors.append(Resistor(fields[0], fields[1], fields[2], ohms(fields[3], where)))
        elif keyword[0] == "c":
            if len(fields) != 4:
                raise SourceWiringError(f"{where}: capacitor '{line}' is not name, two nodes and value")
        elif keyword[0] == "x":
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 2:
                raise SourceWiringError(f"{where}: device '{line}' has no nodes and model")
            *nodes, model = words
            expected = NODE_COUNTS.get(model)
            if expected is not None and len(nodes) != expected:
                raise SourceWiringError(f"{where}: {model} '{fields[0]}' has {len(nodes)} nodes, not {expected}")
            devices.append(Device(fields[0], model, tuple(nodes)))
        else:
            raise SourceWiringError(f"{where}: '{line}' is not a resistor, capacitor or device")
    if name is None:
        raise SourceWiringError(f"{source} defines no subcircuit")
    return Netlist(name, ports, resistors, devices)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SourceWiringError(f"cannot read the netlist {path}: {error}") from None
    return parse(text, path.name)


# devices and paths

@dataclass(frozen=True)
class Role:
    """A schematic device found by its model, its gate net and the nets at its two ends."""

    model: str
    ends: frozenset
    gate: str = None


ROLES = {
    "M1": Role("sg13_lv_nmos", frozenset({"n1", "vss"}), "in"),
    "M2": Role("sg13_lv_pmos", frozenset({"n1", "vdd"}), "g2"),
    "M3": Role("sg13_lv_nmos", frozenset({"n2", "s3"}), "n1"),
    "M4": Role("sg13_lv_nmos", frozenset({"vdd", "out"}), "n2"),
    "sink": Role("sg13_lv_nmos", frozenset({"out", "vss"}), "nb"),
    "RL": Role("rppd", frozenset({"vdd", "n2"})),
    "Rs": Role("rppd", frozenset({"s3", "vss"})),
    "Cs": Role("cap_cmim", frozenset({"s3", "vss"})),
}


def matches(device, role):
    if device.model != role.model or frozenset(map(net_of, device.ends)) != role.ends:
        return False
    return role.gate is None or net_of(device.nodes[1]) == role.gate


def fingers(netlist, role, roles=ROLES):
    """Every device of the netlist that is one finger of `role`."""
    found = [device for device in netlist.devices if matches(device, roles[role])]
    if not found:
        wanted = roles[role]
        gate = f" with its gate on {wanted.gate}" if wanted.gate else ""
        raise SourceWiringError(f"{netlist.name} has no {wanted.model} between "
                                f"{' and '.join(sorted(wanted.ends))}{gate}, so {role} is not found")
    return found


def terminals(netlist, end, net):
    """The nodes of the pin or of every finger of a role that lie on `net`."""
    if end == PIN:
        if net not in netlist.ports:
            raise SourceWiringError(f"{net} is not a port of {netlist.name}, so it has no pin")
        return {net}
    nodes = {node for device in fingers(netlist, end) for node in device.ends if net_of(node) == net}
    if not nodes:
        raise SourceWiringError(f"{end} has no terminal on {net}")
    return nodes


@dataclass(frozen=True)
class WiringPath:
    key: str
    net: str
    first: str
    second: str

    def describe(self, end):
        if end == PIN:
            return f"{self.net} pin"
        if end in ("M1", "M2", "M3", "sink"):
            return f"{end} sources"
        if end == "M4":
            return "M4 drain"
        return f"{end} {self.net} end"


PATHS = {path.key: path for path in (
    WiringPath("vss-m1", "vss", PIN, "M1"),
    WiringPath("vdd-m2", "vdd", PIN, "M2"),
    WiringPath("vss-sink", "vss", PIN, "sink"),
    WiringPath("m3-rs", "s3", "M3", "Rs"),
    WiringPath("m3-cs", "s3", "M3", "Cs"),
    WiringPath("vdd-rl", "vdd", PIN, "RL"),
    WiringPath("vss-rs", "vss", PIN, "Rs"),
    WiringPath("vss-cs", "vss", PIN, "Cs"),
    WiringPath("vdd-m4", "vdd", PIN, "M4"),
)}

# M3's source returns its signal current to the vss pin through Rs and through Cs, so
# each of its AC loops is two paths in series, one on s3 and one on vss
LOOPS = {
    "m3-rs-vss": ("m3-rs", "vss-rs"),
    "m3-cs-vss": ("m3-cs", "vss-cs"),
}


# solve

def net_resistors(netlist, net):
    """Every resistor with an end on `net`; one that leaves the net is refused."""
    found = []
    for resistor in netlist.resistors:
        nets = {net_of(resistor.first), net_of(resistor.second)}
        if net not in nets:
            continue
        if len(nets) > 1:
            raise SourceWiringError(f"resistor {resistor.name} joins {resistor.first} on {net} "
                                    f"to {resistor.second}, another net")
        found.append(resistor)
    return found


class Joined:
    """Nodes merged by zero-ohm resistors and by the joining of each end's terminals."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def components(resistors):
    """Node -> a label shared by every node that a chain of resistors reaches."""
    groups = Joined()
    for resistor in resistors:
        groups.join(resistor.first, resistor.second)
    return groups


def check_connected(resistors, first, second):
    groups = components(resistors)
    first_groups = {groups.find(node) for node in first}
    second_groups = {groups.find(node) for node in second}
    for nodes, others, label in ((first, second_groups, "first"), (second, first_groups, "second")):
        for node in sorted(nodes):
            if groups.find(node) not in others:
                raise SourceWiringError(f"{node} at the {label} end is not connected by any resistor "
                                        "to the other end")


def solve(resistors, first, second):
    """The resistance between the joined nodes `first` and `second`, and each node's
    potential when 1 A flows from `first` into `second`, which is held at 0 V."""
    first, second = set(first), set(second)
    if not first or not second:
        raise SourceWiringError("a path end has no terminal")
    if first & second:
        return 0.0, {node: 0.0 for node in first | second}
    check_connected(resistors, first, second)

    merged = Joined()
    for resistor in resistors:
        merged.find(resistor.first)
        merged.find(resistor.second)
    anchor_first, anchor_second = sorted(first)[0], sorted(second)[0]
    for node in first:
        merged.join(node, anchor_first)
    for node in second:
        merged.join(node, anchor_second)
    for resistor in resistors:
        if resistor.ohms == 0:
            merged.join(resistor.first, resistor.second)
    source, sink = merged.find(anchor_first), merged.find(anchor_second)
    if source == sink:
        return 0.0, {node: 0.0 for node in first | second}

    # the part of the net that holds both ends
    reach = Joined()
    for resistor in resistors:
        if resistor.ohms > 0:
            reach.join(merged.find(resistor.first), merged.find(resistor.second))
    home = reach.find(source)
    roots = {merged.find(node) for node in list(merged.parent)}
    nodes = sorted(root for root in roots if root != sink and reach.find(root) == home)
    index = {node: number for number, node in enumerate(nodes)}

    conductance = numpy.zeros((len(nodes), len(nodes)))
    for resistor in resistors:
        a, b = merged.find(resistor.first), merged.find(resistor.second)
        if resistor.ohms == 0 or a == b or reach.find(a) != home:
            continue
        g = 1.0 / resistor.ohms
        for node in (a, b):
            if node in index:
                conductance[index[node], index[node]] += g
        if a in index and b in index:
            conductance[index[a], index[b]] -= g
            conductance[index[b], index[a]] -= g
    current = numpy.zeros(len(nodes))
    current[index[source]] = 1.0
    try:
        potential = numpy.linalg.solve(conductance, current)
    except numpy.linalg.LinAlgError as error:
        raise SourceWiringError(f"the nodal solve failed: {error}") from None

    voltages = {}
    for node in list(merged.parent):
        root = merged.find(node)
        if root == sink:
            voltages[node] = 0.0
        elif root in index:
            voltages[node] = float(potential[index[root]])
    resistance = voltages[anchor_first]
    if not math.isfinite(resistance) or resistance <= 0:
        raise SourceWiringError(f"the solve gave {resistance} ohm, so the network is singular")
    return resistance, voltages


def path_ends(netlist, path):
    return terminals(netlist, path.first, path.net), terminals(netlist, path.second, path.net)


def resistance(netlist, path):
    first, second = path_ends(netlist, path)
    return solve(net_resistors(netlist, path.net), first, second)[0]


@dataclass(frozen=True)
class Measured:
    path: WiringPath
    first_fingers: int
    second_fingers: int
    ohms: float


def finger_count(netlist, end):
    return 1 if end == PIN else len(fingers(netlist, end))


def measure(netlist, keys=None):
    found = []
    for key in keys or PATHS:
        if key not in PATHS:
            raise SourceWiringError(f"no path {key}; the paths are {', '.join(PATHS)}")
        path = PATHS[key]
        first, second = path_ends(netlist, path)
        found.append(Measured(path, finger_count(netlist, path.first), finger_count(netlist, path.second),
                              solve(net_resistors(netlist, path.net), first, second)[0]))
    return found


@dataclass(frozen=True)
class Branch:
    resistor: Resistor
    amperes: float
    share: float


def branches(netlist, key, count=10):
    """The resistors that carry most of a path's current, by their share of its resistance.

    With 1 A through the path, a resistor dissipates its current squared times
    its resistance, and these powers add up to the path's resistance, so each
    share is a resistor's part of it. Resistors inside a joined end carry none."""
    path = PATHS[key]
    first, second = path_ends(netlist, path)
    resistors = net_resistors(netlist, path.net)
    total, voltages = solve(resistors, first, second)
    found = []
    for resistor in resistors:
        if resistor.ohms == 0 or resistor.first not in voltages or resistor.second not in voltages:
            continue
        amperes = abs(voltages[resistor.first] - voltages[resistor.second]) / resistor.ohms
        found.append(Branch(resistor, amperes, amperes ** 2 * resistor.ohms / total if total else 0.0))
    found.sort(key=lambda branch: branch.share, reverse=True)
    return total, found[:count]


def print_branches(netlist, key, count=10, stream=None):
    total, found = branches(netlist, key, count)
    path = PATHS[key]
    print(f"{key}: {path.describe(path.first)} to {path.describe(path.second)}, {total:.4g} ohm", file=stream)
    print(f"{'resistor':<10} {'from':<26} {'to':<26} {'ohms':>10} {'current A':>10} {'share':>6}", file=stream)
    for branch in found:
        r = branch.resistor
        print(f"{r.name:<10} {r.first:<26} {r.second:<26} {r.ohms:10.4g} {branch.amperes:10.3g} "
              f"{branch.share:6.1%}", file=stream)
    print(f"these {len(found)} carry {sum(branch.share for branch in found):.1%} of the path's resistance",
          file=stream)


def loop_ohms(rows, key):
    """The parts of a loop, each (path, ohms), and their sum; a part not measured fails."""
    if key not in LOOPS:
        raise SourceWiringError(f"no loop {key}; the loops are {', '.join(LOOPS)}")
    ohms = {row.path.key: row.ohms for row in rows}
    missing = [part for part in LOOPS[key] if part not in ohms]
    if missing:
        raise SourceWiringError(f"the loop {key} needs the path {', '.join(missing)}, which was not measured")
    parts = tuple((part, ohms[part]) for part in LOOPS[key])
    return parts, sum(value for _, value in parts)


def print_table(rows, stream=None):
    print(f"{'path':<9} {'net':<4} {'from':<14} {'to':<14} {'fingers':>7} {'ohms':>9}", file=stream)
    for row in rows:
        path = row.path
        print(f"{path.key:<9} {path.net:<4} {path.describe(path.first):<14} {path.describe(path.second):<14} "
              f"{row.first_fingers:>3}:{row.second_fingers:<3} {row.ohms:9.3f}", file=stream)
    print(f"\n{'loop':<10} {'parts':<40} {'ohms':>9}", file=stream)
    for key in LOOPS:
        parts, total = loop_ohms(rows, key)
        described = " + ".join(f"{part} {value:.3f}" for part, value in parts)
        print(f"{key:<10} {described:<40} {total:9.3f}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.source_wiring",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("--branches", choices=list(PATHS), help="list the resistors that carry this path's current")
    parser.add_argument("--count", type=int, default=10)
    arguments = parser.parse_args(argv)
    try:
        netlist = read(arguments.netlist)
        if arguments.branches:
            print_branches(netlist, arguments.branches, arguments.count)
        else:
            print_table(measure(netlist))
    except SourceWiringError as error:
        print(f"source_wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
