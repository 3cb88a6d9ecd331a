"""The front-end's wiring extracted by Magic at one interconnect variant and temperature.

Magic extracts the layout twice with the kit's rules of the chosen variant: once
with capacitance and no resistance, which gives the capacitors, and once with
resistance, whose resistor network is kept, because that run also books every
coupling capacitor to ground. Each net's capacitors are spread over at most four
of its resistor nodes in proportion to their capacitance to substrate, and the
network is reduced to the device terminals, the ports and those nodes by
star-mesh elimination. For the resistance run the wiring's sheet and cut
resistances are scaled to the temperature in a copy of the kit's rules.

    python -m horizon_rx.measure.rc_extraction GDS OUTPUT_FOLDER [--variant typical|hrhc|lrlc|hrlc|lrhc]
        [--temperature 27] [--cuts metal|fixed] [--cell tia] [--ports in out pd vdd vss] [--ground vss]
        [--growth 0 | --full]
"""

import argparse
import heapq
import math
import re
import shutil
import subprocess
import sys
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .. import magic_rules
from ..magic_rules import EXTRACT_FILE, KIT, RC_FILE, reported_as, scale_resistances
from .capacitance import CapacitanceError, logical_lines, spice_value

PORTS = ("in", "out", "pd", "vdd", "vss")
GROUND = "vss"
VARIANTS = {"typical": "ngspice()", "hrhc": "ngspice(hrhc)", "lrlc": "ngspice(lrlc)",
            "hrlc": "ngspice(hrlc)", "lrhc": "ngspice(lrhc)"}
REFERENCE_TEMPERATURE = 27.0
SPREAD = 4
GROWTH = 0
MAGIC_TIMEOUT = 600

# Temperature coefficients of sheet resistance in ppm/K (SG13G2 Process
# Specification, Resistances, Line Width Deltas, Temperature Coefficients).
METAL_COEFFICIENTS = {
    "(allm1)/metal1": 3400,
    "(allm2)/metal2": 3500,
    "(allm3)/metal3": 3500,
    "(allm4)/metal4": 3500,
    "(allm5)/metal5": 3500,
    "(allm6)/metal6": 3700,
    "(allm7)/metal7": 3800,
}

# The specification gives contact and via resistances with no temperature
# coefficient. A cut takes the coefficient of the metal above it, the larger
# of the two it joins, so that a hot corner is not flattered by cuts held at
# their 27 C value.
CUT_COEFFICIENTS = {
    "alldiffcont": 3400,
    "pc": 3400,
    "via1": 3500,
    "via2": 3500,
    "via3": 3500,
    "via4": 3500,
    "via5": 3700,
    "via6": 3800,
}
CUTS = ("metal", "fixed")

# Magic keeps resistances in whole milliohms per square and per cut and rounds
# parts of its network to milliohms. Every resistance in the copied rules is
# written this many times larger and the extracted values divided back, so
# scaled values are not rounded and the network keeps its small resistors.
RESOLUTION = 100

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
CAPACITOR_MODELS = ("cap_cmim", "cap_rfcmim")
FLOATING_OHMS = 1e15


class ExtractionError(ValueError):
    pass


# rules

def magic_folder(pdk_root=None):
    with reported_as(ExtractionError):
        return magic_rules.magic_folder(pdk_root)


def temperature_factor(coefficient, temperature):
    return 1 + coefficient * 1e-6 * (temperature - REFERENCE_TEMPERATURE)


def scaled_rules(text, temperature, cuts="metal"):
    """The kit's extraction rules with every resistance times RESOLUTION, and the wiring's also
    scaled to `temperature`; cuts follow their metal, or stay fixed with cuts="fixed"."""
    if cuts not in CUTS:
        raise ExtractionError(f"cuts must be one of {', '.join(CUTS)}, not {cuts}")
    coefficients = dict(METAL_COEFFICIENTS)
    if cuts == "metal":
        coefficients.update(CUT_COEFFICIENTS)

    def factor(layer):
        if layer in coefficients:
            return RESOLUTION * temperature_factor(coefficients[layer], temperature)
        return RESOLUTION

    with reported_as(ExtractionError):
        scaled, seen = scale_resistances(text, EXTRACT_FILE, factor)
    missing = [layer for layer in (*METAL_COEFFICIENTS, *CUT_COEFFICIENTS) if layer not in seen]
    if missing:
        raise ExtractionError(f"the kit's extraction rules give no resistance for {', '.join(missing)}")
    return scaled


def write_rules(folder, temperature, cuts="metal", pdk_root=None):
    """A copy of the kit's Magic setup in `folder` with scaled extraction rules; returns its rc file."""
    kit = magic_folder(pdk_root)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in kit.iterdir():
        if path.is_file():
            shutil.copyfile(path, folder / path.name)
    rules = folder / EXTRACT_FILE
    rules.write_text(scaled_rules((kit / EXTRACT_FILE).read_text(), temperature, cuts))
    return folder / RC_FILE


# Magic

SCRIPT = """\
crashbackups stop
if {{[catch {{
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error "the layout holds no cell {cell}" }}
load {cell}
select top cell
expand
extract style {style}
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
{commands}
}} problem]}} {{ puts "EXTRACTION FAILED: $problem" }} else {{ puts "EXTRACTION DONE" }}
quit -noprompt
"""

CAPACITANCE = """\
extract no resistance
extract do aliases
extract all
ext2spice -o {output}"""

RESISTANCE = """\
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o {output}"""


def run_magic(folder, rcfile, gds, cell, style, commands, output):
    """Run one Magic script in `folder` and return the netlist it wrote."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = SCRIPT.format(gds=Path(gds).resolve(), cell=cell, style=style, commands=commands.format(output=output))
    (folder / "extract.tcl").write_text(script)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(rcfile).resolve()), "extract.tcl"],
                              cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
    except FileNotFoundError:
        raise ExtractionError("Magic is not installed") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"Magic ran past {MAGIC_TIMEOUT} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "extract.log").write_text(log)
    if f"Sourcing design .magicrc for technology {KIT}" not in log:
        raise ExtractionError(f"Magic did not load the {KIT} rules of {rcfile}")
    failed = re.search(r"^EXTRACTION FAILED: (.*)$", log, re.M)
    if failed:
        raise ExtractionError(f"Magic failed in {folder}: {failed.group(1)}")
    if done.returncode or "EXTRACTION DONE" not in log:
        raise ExtractionError(f"Magic stopped in {folder} before the end of its script, exit code {done.returncode}")
    if f'Extraction style is now "{style}"' not in log:
        raise ExtractionError(f"Magic did not take the extraction style {style} in {folder}")
    netlist = folder / output
    if not netlist.is_file():
        raise ExtractionError(f"Magic wrote no {netlist}")
    return netlist


# netlists

def net_of(node):
    """The net of a node of Magic's netlist: a.t3 and a# both belong to net a."""
    return node.split(".", 1)[0].rstrip("#")


def node_of(text):
    """A node of Magic's netlist without the mark of a net that was not extracted: a# is a."""
    return text.replace("#", "")


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: list


@dataclass
class Network:
    ports: list
    devices: list
    resistors: list
    grounded: dict


def statements(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None
    try:
        return logical_lines(text, Path(path).name)
    except CapacitanceError as error:
        raise ExtractionError(str(error)) from None


def value_of(text, where):
    try:
        return spice_value(text)
    except CapacitanceError as error:
        raise ExtractionError(f"{where}: {error}") from None


def subcircuit(lines, source):
    heads = [line for _, line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ExtractionError(f"{source} holds {len(heads)} subcircuits, not one flat one")
    return heads[0].split()[2:]


def read_capacitors(path):
    """{(net, net): farads} of a capacitance-only netlist, each pair in sorted order."""
    path = Path(path)
    lines = statements(path)
    subcircuit(lines, path.name)
    capacitors = defaultdict(list)
    for number, line in lines:
        fields = line.split()
        if fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise ExtractionError(f"{path.name} line {number}: '{line}' is not name, two nodes and a value")
        first, second = net_of(fields[1]), net_of(fields[2])
        farads = value_of(fields[3], f"{path.name} line {number}")
        if farads < 0:
            raise ExtractionError(f"{path.name} line {number}: negative capacitance {fields[3]}")
        if first != second:
            capacitors[tuple(sorted((first, second)))].append(farads)
    if not capacitors:
        raise ExtractionError(f"{path.name} holds no capacitor between two nets")

    # exact sums, so that the order in which Magic writes its capacitors does not matter
    return {pair: math.fsum(values) for pair, values in capacitors.items()}


def read_network(path, ground=GROUND, scale=RESOLUTION):
    """Devices, resistors (ohms divided by `scale`) and each node's capacitance to `ground`
    of a netlist from Magic's resistance extraction."""
    path = Path(path)
    lines = statements(path)
    network = Network(subcircuit(lines, path.name), [], [], {})
    grounded = defaultdict(list)
    for number, line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        where = f"{path.name} line {number}"
        if fields[0].startswith("."):
            continue
        if kind == "X":
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 3:
                raise ExtractionError(f"{where}: '{line}' has no nodes and model")
            *nodes, model = words
            network.devices.append(Device(fields[0], [node_of(node) for node in nodes], model,
                                          [field for field in fields[1:] if "=" in field]))
        elif kind == "R":
            if len(fields) != 4:
                raise ExtractionError(f"{where}: '{line}' is not name, two nodes and a value")
            ohms = value_of(fields[3], where) / scale
            if ohms <= 0:
                raise ExtractionError(f"{where}: resistor of {fields[3]} ohm")
            if net_of(fields[1]) != net_of(fields[2]):
                raise ExtractionError(f"{where}: resistor {fields[0]} joins nets {net_of(fields[1])} "
                                      f"and {net_of(fields[2])}")
            network.resistors.append((node_of(fields[1]), node_of(fields[2]), ohms))
        elif kind == "C":
            if len(fields) != 4:
                raise ExtractionError(f"{where}: '{line}' is not name, two nodes and a value")
            farads = value_of(fields[3], where)

            # only the nodes' capacitance to ground, as weights
            if fields[2] == ground and "." in fields[1]:
                grounded[node_of(fields[1])].append(farads)
            elif fields[1] == ground and "." in fields[2]:
                grounded[node_of(fields[2])].append(farads)
        else:
            raise ExtractionError(f"{where}: '{line}' is not a device, resistor or capacitor")
    if not network.devices:
        raise ExtractionError(f"{path.name} holds no device")
    if not network.resistors:
        raise ExtractionError(f"{path.name} holds no resistor, so Magic extracted no resistance")
    network.grounded = {node: math.fsum(values) for node, values in grounded.items()}
    return network


# capacitors on the network

def anchors(network, ground=GROUND, spread=SPREAD):
    """{net: [(node, weight)]}: the nodes of each net with a resistor network that take its
    capacitors, the `spread` nodes with the most capacitance to ground, weighted by it. The
    ground net takes its capacitors on its own node."""
    nodes = defaultdict(set)
    for first, second, _ in network.resistors:
        nodes[net_of(first)].add(first)
        nodes[net_of(second)].add(second)
    found = {}
    for net, members in nodes.items():
        if net == ground:
            continue
        ranked = sorted((node for node in members if network.grounded.get(node, 0) > 0),
                        key=lambda node: (-network.grounded[node], node))[:spread]
        if not ranked:
            raise ExtractionError(f"net {net} has a resistor network and no node with capacitance to ground")
        total = math.fsum(network.grounded[node] for node in ranked)
        found[net] = [(node, network.grounded[node] / total) for node in ranked]
    return found


def spread_capacitors(capacitors, network, ground=GROUND, spread=SPREAD):
    """{(node, node): farads} with each net-to-net capacitor spread over the nodes of both
    nets, in proportion to the product of their weights. The ground side stays on the
    ground's own node."""
    weights = anchors(network, ground, spread)
    placed = defaultdict(list)
    for (first, second), farads in capacitors.items():
        sides = []
        for net in (first, second):
            if net == ground:
                sides.append([(ground, 1.0)])
            else:
                sides.append(weights.get(net, [(net, 1.0)]))
        for one, weight_one in sides[0]:
            for other, weight_other in sides[1]:
                placed[tuple(sorted((one, other)))].append(farads * weight_one * weight_other)
    return {pair: math.fsum(values) for pair, values in placed.items()}


# reduction

def reduce_network(resistors, kept, growth=None):
    """Star-mesh elimination of the nodes not in `kept`; returns [(node, node, ohms)].

    Eliminating a node of conductances g1..gn to its neighbours joins each pair of them by
    gi * gj / (g1 + ... + gn), which leaves every kept node's voltages and currents as they
    were. With `growth` None every other node goes, least connected first. Otherwise a node
    goes only while its elimination adds at most `growth` resistors to the network, the
    least adding first, and the rest stay as nodes without capacitance."""
    graph = defaultdict(dict)
    for first, second, ohms in sorted(resistors):
        if not ohms > 0:
            raise ExtractionError(f"resistor {first} to {second} has {ohms} ohm")
        if first == second:
            continue
        conductance = 1.0 / ohms
        graph[first][second] = graph[first].get(second, 0.0) + conductance
        graph[second][first] = graph[second].get(first, 0.0) + conductance

    def cost(node):
        neighbours = list(graph[node])
        if growth is None:
            return len(neighbours)
        added = sum(1 for index, one in enumerate(neighbours) for other in neighbours[index + 1:]
                    if other not in graph[one])
        return added - len(neighbours)

    queue = [(cost(node), node) for node in graph if node not in kept]
    heapq.heapify(queue)
    while queue:
        priority, node = heapq.heappop(queue)
        if node not in graph:
            continue
        if priority != cost(node):
            heapq.heappush(queue, (cost(node), node))
            continue
        if growth is not None and priority > growth:
            break
        neighbours = graph.pop(node)
        for neighbour in neighbours:
            del graph[neighbour][node]
        items = sorted(neighbours.items())
        total = math.fsum(conductance for _, conductance in items)
        for index, (one, to_one) in enumerate(items):
            for other, to_other in items[index + 1:]:
                added = to_one * to_other / total
                graph[one][other] = graph[one].get(other, 0.0) + added
                graph[other][one] = graph[other].get(one, 0.0) + added

        # a removal changes the cost of the neighbours and, under a growth limit, of theirs
        touched = set(neighbours)
        if growth is not None:
            for neighbour in neighbours:
                touched.update(graph[neighbour])
        for other in touched:
            if other not in kept and other in graph:
                heapq.heappush(queue, (cost(other), other))

    return sorted((one, other, 1.0 / conductance) for one, neighbours in graph.items()
                  for other, conductance in neighbours.items() if one < other)


def floating_nodes(resistors, devices, capacitors, ports):
    """One node of each group that no DC path joins to a port, for a resistor to ground."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(one, other):
        parent[find(one)] = find(other)

    for one, other, _ in resistors:
        join(one, other)
    for device in devices:
        if device.model in MOS_MODELS:
            drain, _, source, body = device.nodes[:4]
            join(drain, source)
            join(source, body)
        elif device.model in RESISTOR_MODELS:
            join(device.nodes[0], device.nodes[1])
        for node in device.nodes:
            find(node)
    for one, other in capacitors:
        find(one)
        find(other)
    for port in ports:
        find(port)
    grounded = {find(port) for port in ports}
    groups = {}
    for node in sorted(parent):
        groups.setdefault(find(node), node)
    return [node for root, node in groups.items() if root not in grounded]


# netlist

@dataclass
class Extraction:
    text: str
    resistors: int
    capacitors: int
    devices: int
    magic_seconds: float
    reduction_seconds: float


def spice_node(node, ports):
    """ngspice's name of a node: a port or a net keeps its name, a.t3 becomes a__t3."""
    if node in ports:
        return node
    net, _, piece = node.partition(".")
    return f"{net}__{piece.replace('.', '_')}" if piece else net


def device_line(device, rename):
    parameters = list(device.parameters)
    if device.model in MOS_MODELS:
        # Magic marks every laid-out transistor so, and the kit's models expect it.
        parameters.append("pre_layout=0")
    elif device.model in RESISTOR_MODELS:
        # the extracted wiring holds the resistor's contacts
        parameters.append("postsim=1")
    elif device.model not in CAPACITOR_MODELS:
        raise ExtractionError(f"device {device.name} is a {device.model}, which this flow does not know")
    return " ".join([device.name, *map(rename, device.nodes), device.model, *parameters])


def assemble(capacitance_netlist, resistance_netlist, cell="tia", ports=PORTS, ground=GROUND,
             scale=RESOLUTION, growth=GROWTH, title="extracted by Magic"):
    """The text of one subcircuit from the two extractions, and its counts."""
    capacitors = read_capacitors(capacitance_netlist)
    network = read_network(resistance_netlist, ground, scale)
    if sorted(network.ports) != sorted(ports):
        raise ExtractionError(f"Magic's subcircuit has ports {' '.join(network.ports)}, not {' '.join(ports)}")
    if ground not in ports:
        raise ExtractionError(f"the ground {ground} is not a port")
    placed = spread_capacitors(capacitors, network, ground)

    start = time.monotonic()
    kept = set(ports)
    kept.update(node for device in network.devices for node in device.nodes)
    kept.update(node for pair in placed for node in pair)
    resistors = reduce_network(network.resistors, kept, growth)
    seconds = time.monotonic() - start

    names = {}

    def rename(node):
        name = spice_node(node, ports)
        if names.setdefault(name, node) != node:
            raise ExtractionError(f"nodes {names[name]} and {node} both become {name}")
        return name

    lines = [f"* {cell}, {title}", f".subckt {cell} {' '.join(ports)}"]
    lines += [device_line(device, rename) for device in network.devices]
    lines += [f"Rw{index} {rename(one)} {rename(other)} {ohms:.6g}"
              for index, (one, other, ohms) in enumerate(resistors)]
    lines += [f"Cw{index} {rename(one)} {rename(other)} {farads:.6g}"
              for index, ((one, other), farads) in enumerate(sorted(placed.items())) if one != other]
    floating = floating_nodes(resistors, network.devices, placed, ports)
    lines += [f"Rfloat{index} {rename(node)} {ground} {FLOATING_OHMS:g}" for index, node in enumerate(floating)]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines), len(resistors), len(placed), len(network.devices), seconds


def extract(gds, folder, variant="typical", temperature=REFERENCE_TEMPERATURE, cuts="metal", cell="tia",
            ports=PORTS, ground=GROUND, growth=GROWTH, pdk_root=None):
    """Extract `gds` at one variant and temperature into `folder`; returns an Extraction and
    leaves the netlist in folder/CELL.spice."""
    if variant not in VARIANTS:
        raise ExtractionError(f"unknown variant {variant}; known: {', '.join(VARIANTS)}")
    gds, folder = Path(gds), Path(folder)
    if not gds.is_file():
        raise ExtractionError(f"no layout at {gds}")
    style = VARIANTS[variant]
    start = time.monotonic()
    kit_rc = magic_folder(pdk_root) / RC_FILE
    capacitance = run_magic(folder / "capacitance", kit_rc, gds, cell, style, CAPACITANCE, f"{cell}.spice")
    scaled_rc = write_rules(folder / "rules", temperature, cuts, pdk_root)
    resistance = run_magic(folder / "resistance", scaled_rc, gds, cell, style, RESISTANCE, f"{cell}.spice")
    magic_seconds = time.monotonic() - start

    title = f"extracted by Magic at the {variant} variant, wiring at {temperature:g} C"
    text, resistors, capacitors, devices, seconds = assemble(capacitance, resistance, cell, ports, ground,
                                                             growth=growth, title=title)
    (folder / f"{cell}.spice").write_text(text)
    return Extraction(text, resistors, capacitors, devices, magic_seconds, seconds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.rc_extraction",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--variant", default="typical", choices=list(VARIANTS))
    parser.add_argument("--temperature", type=float, default=REFERENCE_TEMPERATURE)
    parser.add_argument("--cuts", default="metal", choices=list(CUTS))
    parser.add_argument("--cell", default="tia")
    parser.add_argument("--ports", nargs="+", default=list(PORTS))
    parser.add_argument("--ground", default=GROUND)
    parser.add_argument("--growth", type=int, default=GROWTH,
                        help="the most resistors that eliminating one node may add (default %(default)s)")
    parser.add_argument("--full", action="store_true", help="eliminate every node that is not kept")
    args = parser.parse_args(argv)
    try:
        found = extract(args.gds, args.output, args.variant, args.temperature, args.cuts, args.cell,
                        tuple(args.ports), args.ground, None if args.full else args.growth)
    except ExtractionError as error:
        print(f"rc_extraction: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} at the {args.variant} variant, wiring at {args.temperature:g} C: "
          f"{found.resistors} resistors, {found.capacitors} capacitors, {found.devices} devices; "
          f"Magic {found.magic_seconds:.1f} s, reduction {found.reduction_seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
