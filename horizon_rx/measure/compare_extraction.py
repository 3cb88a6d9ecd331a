"""Capacitance and wiring resistance of chosen nets in two extracted netlists, side by side.

Every capacitor of a flat netlist is booked to the nets of its two nodes.  A
KLayout-PEX node such as n1.x12.Metal1 belongs to the net before its first
dot, so a capacitor between two nodes of one net adds nothing.  Where a
netlist has wiring resistors, the series resistance of the feedback resistor's
wiring is found on each side by solving that net's resistor network from the
resistor's terminal to every other device terminal on the net, shorted
together.  The signal paths are solved the same way, between the joined
terminals of the devices (or the pin) at their two ends.

    python -m horizon_rx.measure.compare_extraction FIRST SECOND [--nets in n1 g2 n2 out s3]
        [--ground vss] [--resistor n1 in] [--labels FIRST SECOND] [--no-paths]
"""

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .capacitance import CapacitanceError, logical_lines, spice_value
from .source_wiring import MOS_MODELS, ROLES, Resistor, Role, SourceWiringError, solve

NETS = ("in", "n1", "g2", "n2", "out", "s3")
GROUND = "vss"
FEEDBACK = ("n1", "in")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
PIN = "pin"

SIGNAL_ROLES = {
    **ROLES,
    "Rf": Role("rppd", frozenset({"in", "n1"})),
    "Cc": Role("cap_cmim", frozenset({"in", "g2"})),
}

# (net, one end, other end); an end is the pin or the roles whose terminals on the net are joined
SIGNAL_PATHS = (
    ("in", (PIN,), ("Rf",)),
    ("in", (PIN,), ("M1",)),
    ("in", (PIN,), ("Cc",)),
    ("n1", ("M1", "M2"), ("Rf",)),
    ("n1", ("M1", "M2"), ("M3",)),
    ("g2", ("Cc",), ("M2",)),
    ("n2", ("M3",), ("M4",)),
    ("n2", ("RL",), ("M3",)),
    ("out", ("M4",), (PIN,)),
    ("out", ("sink",), (PIN,)),
    ("s3", ("M3",), ("Rs",)),
    ("s3", ("M3",), ("Cs",)),
)


class ComparisonError(ValueError):
    pass


def net_of(node):
    """A node's net: KLayout-PEX names a net's pieces NET.n, signoff's Magic netlist with
    resistance NET__piece."""
    return node.split(".", 1)[0].split("__", 1)[0].lower()


@dataclass
class Extraction:
    """Capacitance in farads per net and per pair of nets, and the wiring resistors and devices by node."""

    name: str
    nets: dict = field(default_factory=lambda: defaultdict(float))
    pairs: dict = field(default_factory=lambda: defaultdict(float))
    ports: tuple = ()
    resistors: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def pair(self, first, second):
        return self.pairs.get(tuple(sorted((first, second))), 0.0)


def read_extraction(path):
    """The capacitors, wiring resistors and device terminals of one flat extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ComparisonError(f"cannot read the netlist {path}: {error}") from None
    try:
        statements = logical_lines(text, path.name)
    except CapacitanceError as error:
        raise ComparisonError(str(error)) from None
    heads = [line for _, line in statements if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ComparisonError(f"{path.name} holds {len(heads)} subcircuits, not one flat one")

    extraction = Extraction(path.name, ports=tuple(word.lower() for word in heads[0].split()[2:]))
    for number, line in statements:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind not in "RCX":
            if not fields[0].startswith("."):
                raise ComparisonError(f"{path.name} line {number}: '{line}' is not a device")
            continue
        if kind == "X":
            words = [word for word in fields[1:] if "=" not in word]
            if len(words) < 3:
                raise ComparisonError(f"{path.name} line {number}: '{line}' has no nodes and model")
            extraction.devices.append((words[-1].lower(), [word.lower() for word in words[:-1]]))
            continue
        if len(fields) != 4:
            raise ComparisonError(f"{path.name} line {number}: '{line}' is not name, two nodes and a value")
        try:
            value = spice_value(fields[3])
        except CapacitanceError as error:
            raise ComparisonError(f"{path.name} line {number}: {error}") from None
        first, second = fields[1].lower(), fields[2].lower()
        if kind == "R":
            # A resistor between two nets, such as Magic's 1e15 ohm from a floating net to ground, is no wiring.
            if net_of(first) == net_of(second):
                extraction.resistors.append((first, second, value))
            continue
        one, other = sorted((net_of(first), net_of(second)))
        if one != other:
            extraction.pairs[one, other] += value
            extraction.nets[one] += value
            extraction.nets[other] += value
    if not extraction.nets:
        raise ComparisonError(f"{path.name} has no capacitor between two nets")
    return extraction


# wiring resistance

def resistance_to(resistors, start, ends):
    """Resistance in ohms from node `start` to the nodes `ends` shorted together, or None if not joined."""

    # only the part of the network that the start reaches
    neighbours = defaultdict(set)
    for first, second, _ in resistors:
        neighbours[first].add(second)
        neighbours[second].add(first)
    nodes, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for neighbour in neighbours[node] - nodes:
            nodes.add(neighbour)
            frontier.append(neighbour)
    ends = set(ends) & nodes
    if not ends:
        return None
    resistors = [resistor for resistor in resistors if resistor[0] in nodes]
    index = {node: position for position, node in enumerate(sorted(nodes))}
    size = len(index)
    conductance = numpy.zeros((size, size))
    for first, second, ohms in resistors:
        if ohms <= 0:
            raise ComparisonError(f"resistor {first} to {second} has {ohms} ohm")
        a, b = index[first], index[second]
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms

    # the ends held at zero, one ampere into the start
    free = [index[node] for node in sorted(nodes) if node not in ends]
    reduced = conductance[numpy.ix_(free, free)]
    current = numpy.zeros(len(free))
    current[free.index(index[start])] = 1.0
    try:
        voltage = numpy.linalg.solve(reduced, current)
    except numpy.linalg.LinAlgError:
        return None
    return float(voltage[free.index(index[start])])


def feedback_wiring(extraction, feedback=FEEDBACK):
    """{net: ohms} of the feedback resistor's wiring on each side, or {} when the netlist has no resistors."""
    if not extraction.resistors:
        return {}
    wanted = set(feedback)
    bodies = [nodes for model, nodes in extraction.devices
              if model in RESISTOR_MODELS and {net_of(node) for node in nodes[:2]} == wanted]
    if len(bodies) != 1:
        raise ComparisonError(f"{extraction.name} has {len(bodies)} resistors between "
                              f"{' and '.join(feedback)}, not one")
    terminals = bodies[0][:2]
    wiring = {}
    for terminal in terminals:
        net = net_of(terminal)
        ends = {node for model, nodes in extraction.devices for node in nodes
                if net_of(node) == net and nodes is not bodies[0]}
        # a port is also driven from outside, at its pin
        if net in extraction.ports:
            ends.add(net)
        ends.discard(terminal)
        resistors = [r for r in extraction.resistors if net_of(r[0]) == net and net_of(r[1]) == net]
        ohms = resistance_to(resistors, terminal, ends) if ends else None
        if ohms is None:
            raise ComparisonError(f"{extraction.name}: the feedback resistor's terminal {terminal} "
                                  f"is not joined to the rest of net {net}")
        wiring[net] = ohms
    return wiring


def role_devices(extraction, role):
    """The nodes of every device of the extraction that plays `role`: a MOS finger by its
    model, the nets of its drain and source and of its gate, a resistor or capacitor by
    its model and the nets of its two ends."""
    wanted = SIGNAL_ROLES[role]
    found = []
    for model, nodes in extraction.devices:
        if model != wanted.model:
            continue
        ends = (nodes[0], nodes[2]) if model in MOS_MODELS else tuple(nodes[:2])
        if frozenset(map(net_of, ends)) != wanted.ends:
            continue
        if wanted.gate is not None and net_of(nodes[1]) != wanted.gate:
            continue
        found.append(nodes)
    if not found:
        raise ComparisonError(f"{extraction.name} has no {wanted.model} for {role} between "
                              f"{' and '.join(sorted(wanted.ends))}")
    return found


def path_terminals(extraction, net, end):
    """The nodes on `net` of the pin or of every device of the end's roles, joined."""
    if end == (PIN,):
        if net not in extraction.ports:
            raise ComparisonError(f"{net} is not a port of {extraction.name}, so it has no pin")
        return {net}
    found = set()
    for role in end:
        for nodes in role_devices(extraction, role):
            # a transistor's bulk is never a signal terminal
            terminals = nodes[:3] if len(nodes) == 4 else nodes[:2]
            found |= {node for node in terminals if net_of(node) == net}
    if not found:
        raise ComparisonError(f"{extraction.name}: {' and '.join(end)} have no terminal on {net}")
    return found


def describe(end):
    return "pin" if end == (PIN,) else "+".join(end)


def signal_paths(extraction, paths=SIGNAL_PATHS):
    """Rows (net, from, to, ohms) of each signal path, or [] when the netlist has no resistors."""
    if not extraction.resistors:
        return []
    rows = []
    for net, first, second in paths:
        resistors = [Resistor(f"R{index}", a, b, ohms) for index, (a, b, ohms) in enumerate(extraction.resistors)
                     if net_of(a) == net]
        try:
            ohms, _ = solve(resistors, path_terminals(extraction, net, first),
                            path_terminals(extraction, net, second))
        except SourceWiringError as error:
            raise ComparisonError(f"{extraction.name}, {net} from {describe(first)} to {describe(second)}: "
                                  f"{error}") from None
        rows.append((net, describe(first), describe(second), ohms))
    return rows


# report

def compare(first, second, nets=NETS, ground=GROUND):
    """Rows (label, first fF, second fF, change in %) of total, to-ground and net-to-net capacitance."""
    rows = []
    for extraction in (first, second):
        missing = [net for net in nets if net not in extraction.nets]
        if missing:
            raise ComparisonError(f"{extraction.name} has no capacitor on net {', '.join(missing)}")
    labels = [(f"{net} total", lambda e, net=net: e.nets[net]) for net in nets]
    labels += [(f"{net} to {ground}", lambda e, net=net: e.pair(net, ground)) for net in nets]
    labels += [(f"{one} to {other}", lambda e, one=one, other=other: e.pair(one, other))
               for position, one in enumerate(nets) for other in nets[position + 1:]]
    for label, value in labels:
        before, after = value(first) * 1e15, value(second) * 1e15
        change = 100 * (after - before) / before if before else None
        rows.append((label, before, after, change))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.compare_extraction",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--nets", nargs="+", default=list(NETS))
    parser.add_argument("--ground", default=GROUND)
    parser.add_argument("--labels", nargs=2, default=["first", "second"], metavar=("FIRST", "SECOND"))
    parser.add_argument("--resistor", nargs=2, default=list(FEEDBACK), metavar=("NET", "NET"),
                        help="the two nets of the resistor whose wiring is reported")
    parser.add_argument("--paths", action=argparse.BooleanOptionalAction, default=True,
                        help="the front-end's signal paths, from in to s3")
    arguments = parser.parse_args(argv)
    try:
        first, second = read_extraction(arguments.first), read_extraction(arguments.second)
        rows = compare(first, second, [net.lower() for net in arguments.nets], arguments.ground.lower())
        wiring = [feedback_wiring(extraction, [net.lower() for net in arguments.resistor])
                  for extraction in (first, second)]
        paths = [signal_paths(extraction) if arguments.paths else [] for extraction in (first, second)]
    except ComparisonError as error:
        print(f"extraction comparison failed: {error}", file=sys.stderr)
        return 1

    names = arguments.labels
    print(f"{'capacitance, fF':<16} {names[0][:14]:>14} {names[1][:14]:>14} {'change':>9}")
    for label, before, after, change in rows:
        shown = "" if change is None else f"{change:+.1f} %"
        print(f"{label:<16} {before:>14.3f} {after:>14.3f} {shown:>9}")
    for name, sides in zip(names, wiring):
        if not sides:
            print(f"{name}: no wiring resistors")
            continue
        parts = ", ".join(f"{net} side {ohms:.1f} ohm" for net, ohms in sides.items())
        print(f"{name}: feedback resistor wiring {parts}, {sum(sides.values()):.1f} ohm in series")
    if all(paths):
        print(f"\n{'path, ohm':<24} {names[0][:14]:>14} {names[1][:14]:>14} {'change':>9}")
        for (net, first, second, before), (*_, after) in zip(*paths):
            print(f"{net + ' ' + first + ' to ' + second:<24} {before:>14.2f} {after:>14.2f} {after - before:>+9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
