"""Resistance and capacitance of the front-end's signal nets against their allowances.

Every figure comes from signoff's extracted netlist with R and C. A net's
resistance is the effective resistance of each kept path, solved over the
net's wiring resistors as the source-wiring measurement does, with all
fingers of a device joined. Its capacitance is the sum of the extracted
capacitors on it, in total and to vss. Each figure is printed as met or
missed, and every missed allowance must stand in the list of open items
under its own row.

The kept paths are the ones the signal current must cross. On `in` the
photodiode's current enters at the pin and the input pair's gates take the
input voltage, so the pin to M1's gates is kept. From M1's gates the current
leaves through Rf, where the wire adds to Rf, and through Cc to M2's gate,
where the wire lies in series with Cc, so M1's gates to Rf's `in` end and to
Cc's `in` plate are kept too. On `n1` the inverter's drains (M1's and M2's
joined) drive M3's gates and Rf's `n1` end. On `g2` Cc's lower plate drives
M2's gates, and the bias resistor's end carries no signal. On `n2` M3's
drains drive M4's gates and meet RL's `n2` end. On `out` M4's sources drive
the pin and carry the sink's current to its drains. M3's source loops on `s3`
are held by the source-wiring measurement, so only the capacitance of `s3` is
held here.

    python -m horizon_rx.measure.signal_nets NETLIST [--pending FILE]
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import source_wiring
from .capacitance import CapacitanceError, read_capacitors
from .source_wiring import Role, SourceWiringError, net_resistors, solve


class SignalNetError(ValueError):
    pass


CHECK = "plan:check:signal_net_allowances"
PENDING = Path("signoff/pending")

ROLES = {
    **source_wiring.ROLES,
    "Rf": Role("rppd", frozenset({"in", "n1"})),
    "Cc": Role("cap_cmim", frozenset({"in", "g2"})),
}

# allowances at the typical interconnect variant, in ohm and fF. The capacitance
# budget is split so that every net keeps the same fraction (0.32) of what its
# wiring capacitance costs at ss_hot today, rounded down.
RESISTANCE = {"in": 4.0, "n1": 2.0, "g2": 10.0, "n2": 4.0, "out": 4.0}
CAPACITANCE = {"g2": 12.9, "out": 12.4, "n2": 4.3, "in": 4.5, "s3": 14.1, "n1": 7.1}


# ends and paths

@dataclass(frozen=True)
class End:
    """The pin, or the gates or the ends on the path's net of one or more devices."""

    devices: tuple = ()
    gates: bool = False
    label: str = "pin"


def gates(*devices, label=None):
    return End(devices, True, label or f"{devices[0]} gates")


def ends(*devices, label):
    return End(devices, False, label)


PIN_END = End()


@dataclass(frozen=True)
class KeptPath:
    key: str
    net: str
    first: End
    second: End


INVERTER = ends("M1", "M2", label="inverter drains")

PATHS = (
    KeptPath("in-pin-m1", "in", PIN_END, gates("M1")),
    KeptPath("in-m1-rf", "in", gates("M1"), ends("Rf", label="Rf in end")),
    KeptPath("in-m1-cc", "in", gates("M1"), ends("Cc", label="Cc in plate")),
    KeptPath("n1-inv-m3", "n1", INVERTER, gates("M3")),
    KeptPath("n1-inv-rf", "n1", INVERTER, ends("Rf", label="Rf n1 end")),
    KeptPath("g2-cc-m2", "g2", ends("Cc", label="Cc g2 plate"), gates("M2")),
    KeptPath("n2-m3-m4", "n2", ends("M3", label="M3 drains"), gates("M4")),
    KeptPath("n2-m3-rl", "n2", ends("M3", label="M3 drains"), ends("RL", label="RL n2 end")),
    KeptPath("out-m4-pin", "out", ends("M4", label="M4 sources"), PIN_END),
)
# The sink's drains are not a kept end of out: they carry only the follower's bias
# current, and wiring in front of them isolates their capacitance from the output.


def fingers(netlist, name):
    """Every device of the netlist that is one finger of the role `name`."""
    try:
        return source_wiring.fingers(netlist, name, ROLES)
    except SourceWiringError as error:
        raise SignalNetError(str(error)) from None


def terminals(netlist, end, net):
    """The nodes of an end that lie on `net`, every finger of its devices joined."""
    if end == PIN_END:
        if net not in netlist.ports:
            raise SignalNetError(f"{net} is not a port of {netlist.name}, so it has no pin")
        return {net}
    nodes = set()
    for name in end.devices:
        for device in fingers(netlist, name):
            candidates = (device.nodes[1],) if end.gates else device.ends
            nodes |= {node for node in candidates if source_wiring.net_of(node) == net}
    if not nodes:
        raise SignalNetError(f"the {end.label} have no terminal on {net}")
    return nodes


def path_resistance(netlist, path):
    first = terminals(netlist, path.first, path.net)
    second = terminals(netlist, path.second, path.net)
    return solve(net_resistors(netlist, path.net), first, second)[0]


# figures

@dataclass(frozen=True)
class Figure:
    """One measured figure of a net against its allowance."""

    net: str
    kind: str
    value: float
    allowance: float
    detail: str

    @property
    def unit(self):
        return "ohm" if self.kind == "resistance" else "fF"

    @property
    def met(self):
        return self.value <= self.allowance

    @property
    def key(self):
        return f"{CHECK}:{self.net}:{self.kind}"


def worst(rows):
    """The path of greatest resistance among (key, ohms) rows."""
    if not rows:
        raise SignalNetError("a net with no kept path has no resistance figure")
    return max(rows, key=lambda row: row[1])


def resistances(netlist, allowances=RESISTANCE):
    """Per net: every kept path's resistance, and the net's figure, its worst path."""
    found = {}
    for net, allowance in allowances.items():
        rows = [(path.key, path_resistance(netlist, path)) for path in PATHS if path.net == net]
        key, value = worst(rows)
        found[net] = (rows, Figure(net, "resistance", value, allowance, f"worst path {key}"))
    return found


def capacitances(capacitors, allowances=CAPACITANCE):
    """Per net: its wiring capacitance in total against the allowance, and its part to vss."""
    found = {}
    for net, allowance in allowances.items():
        total = capacitors.total(net)
        if not total:
            raise SignalNetError(f"the netlist has no wiring capacitor on {net}")
        to_vss = capacitors.pairs.get(tuple(sorted((net, "vss"))), 0.0)
        found[net] = Figure(net, "capacitance", total * 1e15, allowance, f"{to_vss * 1e15:.2f} fF to vss")
    return found


def measure(path, resistance_allowances=RESISTANCE, capacitance_allowances=CAPACITANCE):
    """Every figure of the netlist at `path`: (path rows per net, figures)."""
    try:
        netlist = source_wiring.read(path)
        capacitors = read_capacitors(path)
        measured = resistances(netlist, resistance_allowances)
    except (SourceWiringError, CapacitanceError) as error:
        raise SignalNetError(str(error)) from None
    figures = [figure for _, figure in measured.values()]
    figures += capacitances(capacitors, capacitance_allowances).values()
    return {net: rows for net, (rows, _) in measured.items()}, figures


# open items

FIGURE_IN_REASON = {"resistance": re.compile(r"\d+(?:\.\d+)?\s*ohm\b"),
                    "capacitance": re.compile(r"\d+(?:\.\d+)?\s*fF\b")}


def pending_rows(path):
    """{key: reason} of the rows of the list of open items under this check."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SignalNetError(f"cannot read the list of open items {path}: {error}") from None
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key == CHECK or key.startswith(CHECK + ":"):
            rows[key] = reason.strip()
    return rows


def cross_check(figures, rows):
    """Complaints about the open items: a miss without its own row, a row without a figure
    in the allowance's unit, and a row under which nothing misses."""
    complaints = []
    missed = {figure.key: figure for figure in figures if not figure.met}
    for key, figure in missed.items():
        if key not in rows:
            complaints.append(f"{figure.net} misses its {figure.kind} allowance and has no row {key}")
        elif not FIGURE_IN_REASON[figure.kind].search(rows[key]):
            complaints.append(f"the row {key} gives no figure in {figure.unit}")
    for key in rows:
        if key not in missed:
            complaints.append(f"the row {key} stands, but nothing misses under it, so it must be removed")
    return complaints


# report

def print_report(paths, figures, stream=None):
    print(f"{'net':<4} {'path':<12} {'ohms':>8}", file=stream)
    for net, rows in paths.items():
        for key, value in rows:
            print(f"{net:<4} {key:<12} {value:8.3f}", file=stream)
    print(f"\n{'net':<4} {'allowance':<12} {'figure':>10} {'limit':>10}  {'':<7} detail", file=stream)
    for figure in figures:
        verdict = "met" if figure.met else "missed"
        print(f"{figure.net:<4} {figure.kind:<12} {figure.value:10.3f} {figure.allowance:10.3f}  "
              f"{verdict:<7} {figure.unit}, {figure.detail}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.signal_nets",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("--pending", default=str(PENDING), help="the list of open items")
    arguments = parser.parse_args(argv)
    try:
        paths, figures = measure(arguments.netlist)
        rows = pending_rows(arguments.pending)
    except SignalNetError as error:
        print(f"signal_nets: {error}", file=sys.stderr)
        return 2
    print_report(paths, figures)
    complaints = cross_check(figures, rows)
    for complaint in complaints:
        print(f"signal_nets: {complaint}", file=sys.stderr)
    missed = sum(not figure.met for figure in figures)
    print(f"\n{missed} of {len(figures)} allowances missed, "
          f"{'each with its own row' if not complaints else 'and the open items do not match'}")
    return 1 if complaints else 0


if __name__ == "__main__":
    sys.exit(main())
