"""Extracted net capacitance against a hand estimate from the traced shapes.

The extracted figure is the sum of every capacitor on a net in a flat SPICE
netlist, to the substrate and to other nets.  The estimate traces every net
of the wires through the layout, prices each traced net's area and perimeter
with the kit's substrate coefficients, and adds the coupling of each of its
edges to the nearest shape of the same layer in front of it, with the kit's
sidewall coefficients.  All coefficients come from the kit's Magic
technology file.

    python -m horizon_rx.measure.capacitance NETLIST WIRES GDS NET [NET ...] [--within FACTOR] [--substrate NET]

WIRES maps each net to {"routed": [[layer, x0, y0, x1, y1], ...], ...} with
coordinates in nm.  The kit is found under PDK_ROOT.
"""

import argparse
import json
import math
import re
import sys
from collections import defaultdict, namedtuple
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..layout import read_gds
from ..magic_rules import kit_rules, read_capacitance, read_coupling, reported_as
from ..tech import TechnologyError, technology


class CapacitanceError(ValueError):
    pass


# SPICE values

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

# Unit letters after the scale (3.5fF) are refused, though SPICE would ignore
# them, so that a value with trailing junk is caught rather than read short.
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)


def spice_value(text):
    """A SPICE number such as 3.5f or 1.40885e-14 as a float in SI units."""
    match = VALUE.fullmatch(text)
    if not match:
        raise CapacitanceError(f"'{text}' is not a SPICE number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    value = float(match.group(1)) * scale
    if not math.isfinite(value):
        raise CapacitanceError(f"'{text}' is out of range")
    return value


@dataclass
class Capacitors:
    """Capacitor totals in farads, per net and per pair of nets."""

    nets: dict
    pairs: dict

    def total(self, net):
        return self.nets.get(net.lower())


def logical_lines(text, source):
    """(line number, text) of each statement, with comments removed and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CapacitanceError(f"{source} line {number} continues a statement that does not exist")
            start, previous = lines[-1]
            lines[-1] = (start, previous + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def node_net(node):
    """The net of a node: its name before the first '__', in lower case."""
    return node.split("__", 1)[0].lower()


def read_capacitors(path):
    """Per-net and per-pair capacitor totals of a flat SPICE netlist, in farads.

    Net names are folded to lower case, as SPICE does, and a piece of a net
    that an extraction with resistance names NET__piece counts as NET.  A pair is keyed by
    its two names in sorted order.  A capacitor with both ends on one net is
    kept in the pairs but adds nothing to that net's total, as it can hold no
    charge."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CapacitanceError(f"cannot read the netlist {path}: {error}") from None

    statements = logical_lines(text, path.name)
    heads = [line for _, line in statements if line.lower().startswith(".subckt")]
    if len(heads) > 1:
        raise CapacitanceError(f"{path.name} defines {len(heads)} subcircuits, so it is not flat "
                               "and its net names are not unique")

    nets = defaultdict(float)
    pairs = defaultdict(float)
    for number, line in statements:
        if line[0] not in "Cc":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise CapacitanceError(f"{path.name} line {number}: capacitor '{line}' has "
                                   f"{len(fields)} fields, not name, two nets and value")
        if len(fields) > 4:
            # a multiplier or model after the value would change it
            raise CapacitanceError(f"{path.name} line {number}: capacitor '{line}' has fields "
                                   "after its value, which are not applied here")
        try:
            value = spice_value(fields[3])
        except CapacitanceError as error:
            raise CapacitanceError(f"{path.name} line {number}: {error}") from None
        first, second = sorted(node_net(field) for field in fields[1:3])
        pairs[first, second] += value
        if first != second:
            nets[first] += value
            nets[second] += value
    return Capacitors(nets=dict(nets), pairs=dict(pairs))


# kit coefficients

def kit_coefficients(pdk_root=None):
    """Substrate capacitance and same-layer coupling per layer, from the nominal variant of the
    kit's Magic extraction rules under pdk_root, or under PDK_ROOT."""
    with reported_as(CapacitanceError):
        lines, source = kit_rules(pdk_root)
        return read_capacitance(lines, source), read_coupling(lines, source)


# hand estimate

# cuts, and the MIM top plate, which lies wholly over its own bottom plate
UNPRICED = re.compile(r"Via\d+|TopVia\d+|Cont|Vmim|MIM")


def box_regions(boxes):
    """Boxes [layer, x0, y0, x1, y1] in nm as one region per layer."""
    regions = defaultdict(db.Region)
    for box in boxes:
        if not isinstance(box, (list, tuple)) or len(box) != 5:
            raise CapacitanceError(f"{box!r} is not [layer, x0, y0, x1, y1]")
        layer, *corners = box
        if not isinstance(layer, str) or not all(isinstance(value, int) and not isinstance(value, bool)
                                                 for value in corners):
            raise CapacitanceError(f"{box!r} is not a layer name and four integer coordinates in nm")
        x0, y0, x1, y1 = corners
        if x1 <= x0 or y1 <= y0:
            raise CapacitanceError(f"{box!r} is empty or has its corners swapped")
        regions[layer].insert(db.Box(x0, y0, x1, y1))
    return dict(regions)


def hand_estimate(regions, table):
    """Capacitance to substrate of one net's shapes, in farads.

    Shapes are regions by layer name in nm.  They are merged per layer, so
    an overlap counts once, and each layer adds its area times its area
    coefficient and its perimeter times its perimeter coefficient.  Cuts
    and the MIM top plate are skipped.  There is no shielding by metal
    below or beside, so a wire over other metal or beside another net is
    priced as if it stood alone over the substrate."""
    attofarads = 0.0
    for layer, region in regions.items():
        if UNPRICED.fullmatch(layer):
            continue
        if layer not in table:
            raise CapacitanceError(f"layer {layer} has no capacitance coefficients")
        merged = region.merged()
        area_um2 = merged.area() / 1e6
        perimeter_um = merged.perimeter() / 1e3
        attofarads += area_um2 * table[layer].area + perimeter_um * table[layer].perimeter
    return attofarads * 1e-18


# tracing

CONDUCTORS = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM")
CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim")
RESISTOR_MARKERS = ("PolyRes", "RES")


class NetTracer:
    """Merged shapes of the one top cell of a GDS file, traced net by net.

    Cont joins GatPoly to Metal1 only, so a contact on Activ ends the net
    there and diffusion never joins two nets.  Metal5 under a MIM is the
    bottom plate.  The MIM top plate reaches TopMetal1 through Vmim and
    never Metal5, as the capacitor's plates are separate nets."""

    def __init__(self, gds_path):
        path = Path(gds_path)
        layout, top = read_gds(path, CapacitanceError)
        # the wires give nm, so the layout has to as well
        if not math.isclose(layout.dbu, 0.001):
            raise CapacitanceError(f"{path.name} has a database unit of {layout.dbu} um, not 1 nm")

        try:
            tech = technology()
            numbers = {name: tech.layer(name) for name in CONDUCTORS + CUTS + RESISTOR_MARKERS + ("Activ",)}
        except TechnologyError as error:
            raise CapacitanceError(str(error)) from None
        shapes = {}
        for name, (number, datatype) in numbers.items():
            index = layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            shapes[name] = region.merged()

        # resistor bodies
        markers = db.Region()
        for name in RESISTOR_MARKERS:
            markers += shapes[name]
        self.conductors = {name: shapes[name] for name in CONDUCTORS}
        self.conductors["GatPoly"] = shapes["GatPoly"] - markers
        self.activ = shapes["Activ"]

        # The kit's LVS takes a TopVia1 over MIM as a cut to the top plate, like Vmim.
        over_mim = shapes["TopVia1"].overlapping(shapes["MIM"])
        self.joins = [
            ("Cont", shapes["Cont"], "GatPoly", "Metal1"),
            ("Via1", shapes["Via1"], "Metal1", "Metal2"),
            ("Via2", shapes["Via2"], "Metal2", "Metal3"),
            ("Via3", shapes["Via3"], "Metal3", "Metal4"),
            ("Via4", shapes["Via4"], "Metal4", "Metal5"),
            ("TopVia1", shapes["TopVia1"] - over_mim, "Metal5", "TopMetal1"),
            ("TopVia1", over_mim, "MIM", "TopMetal1"),
            ("Vmim", shapes["Vmim"], "MIM", "TopMetal1"),
        ]

    def seeds(self, boxes):
        """(conductor shapes, cuts) by layer name that the seed boxes overlap.

        Boxes are taken per layer at once, as a supply net has thousands."""
        by_layer = defaultdict(list)
        for box in boxes:
            if box[0] not in self.conductors and box[0] not in CUTS:
                raise CapacitanceError(f"seed {box!r} is on {box[0]}, which is not traced")
            by_layer[box[0]].append(box)
        reached = defaultdict(db.Region)
        cuts = defaultdict(db.Region)
        for layer, group in by_layer.items():
            region = db.Region()
            region.merged_semantics = False
            for box in group:
                region.insert(db.Box(*box[1:]))
            if layer in self.conductors:
                targets = self.conductors[layer]
                reached[layer] += targets.overlapping(region)
            else:
                targets = db.Region()
                for cut, shapes, lower, upper in self.joins:
                    if cut == layer:
                        hit = shapes.overlapping(region)
                        targets += shapes
                        cuts[cut] += hit
                        reached[lower] += self.conductors[lower].overlapping(hit)
                        reached[upper] += self.conductors[upper].overlapping(hit)
            if not region.not_overlapping(targets).is_empty():
                for box in group:
                    if targets.overlapping(db.Region(db.Box(*box[1:]))).is_empty():
                        raise CapacitanceError(f"seed {box!r} touches no {layer} shape")
        return reached, cuts

    def trace(self, seeds):
        """Shapes by layer name of the net that the seed boxes [layer, x0, y0, x1, y1] lie on."""
        if not seeds:
            raise CapacitanceError("there are no seed shapes to trace from")

        # check the boxes
        box_regions(seeds)

        net = defaultdict(db.Region)
        reached, cuts = self.seeds(seeds)
        for name, shapes in cuts.items():
            net[name] += shapes

        # flood fill through the cuts
        while any(not shapes.is_empty() for shapes in reached.values()):
            for name, shapes in reached.items():
                net[name] += shapes
            step = defaultdict(db.Region)
            for cut, shapes, lower, upper in self.joins:
                for near, far in ((lower, upper), (upper, lower)):
                    if reached[near].is_empty():
                        continue
                    through = shapes.overlapping(reached[near])
                    net[cut] += through
                    step[far] += self.conductors[far].overlapping(through)
            reached = defaultdict(db.Region, {name: shapes.not_in(net[name]) for name, shapes in step.items()})

        order = CONDUCTORS + CUTS
        return {name: net[name].merged() for name in sorted(net, key=order.index) if not net[name].is_empty()}

    def priced(self, layer):
        """Every shape of a conductor layer that the estimate prices, gates over Activ left out."""
        shapes = self.conductors[layer]
        # The gate over Activ is the transistor's own capacitance, which its model carries.
        return shapes - self.activ if layer == "GatPoly" else shapes

    def priced_trace(self, seeds):
        """The shapes of trace() with the gates over Activ left out."""
        shapes = self.trace(seeds)
        if "GatPoly" in shapes:
            shapes["GatPoly"] -= self.activ
        return shapes


def trace(gds_path, seeds):
    """Shapes by layer name of the net that the seed boxes lie on, in the one top cell of a GDS file."""
    return NetTracer(gds_path).trace(seeds)


# coupling to other nets

# traced layers with a sidewall rule in the kit, which has none for the MIM plate
SIDE_LAYERS = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
UNTRACED = "untraced shapes"


class Neighbours:
    """Shapes of one layer by owner, found by area.

    The owner is a net name, or UNTRACED for shapes of the layer on no
    traced net.  Shapes are kept as boxes in a grid of square cells."""

    CELL = 10000

    def __init__(self):
        self.cells = defaultdict(list)

    def add(self, region, owner, layer):
        for polygon in region.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                if not piece.is_box():
                    raise CapacitanceError(f"{layer} of {owner} has an edge that is not horizontal or vertical")
                box = piece.bbox()
                entry = (box, owner)
                for column in range(box.left // self.CELL, (box.right - 1) // self.CELL + 1):
                    for row in range(box.bottom // self.CELL, (box.top - 1) // self.CELL + 1):
                        self.cells[column, row].append(entry)

    def overlapping(self, box):
        """(box, owner) of each stored box whose inside overlaps the inside of box."""
        seen = set()
        for column in range(box.left // self.CELL, (box.right - 1) // self.CELL + 1):
            for row in range(box.bottom // self.CELL, (box.top - 1) // self.CELL + 1):
                for entry in self.cells.get((column, row), ()):
                    if id(entry) in seen:
                        continue
                    seen.add(id(entry))
                    other = entry[0]
                    if (other.left < box.right and other.right > box.left
                            and other.bottom < box.top and other.top > box.bottom):
                        yield entry


class Edge(namedtuple("Edge", "start end position sign horizontal")):
    """A horizontal or vertical edge in nm: its span along its axis, its
    place across it, and the side (+1 or -1) that faces out of its shape."""

    def strip(self, depth):
        """The box swept out from the edge by depth nm."""
        if self.horizontal:
            return db.Box(self.start, self.position, self.end, self.position + self.sign * depth)
        return db.Box(self.position, self.start, self.position + self.sign * depth, self.end)


def outward_edges(region):
    """Each Edge of a region's polygons.

    KLayout keeps hulls clockwise and holes anticlockwise, so the outside
    of every edge lies to its left."""
    for polygon in region.each():
        for edge in polygon.each_edge():
            if edge.dx() != 0 and edge.dy() != 0:
                raise CapacitanceError(f"edge {edge} is not horizontal or vertical")
            if edge.dy() == 0:
                yield Edge(*sorted((edge.p1.x, edge.p2.x)), edge.p1.y, 1 if edge.dx() > 0 else -1, True)
            else:
                yield Edge(*sorted((edge.p1.y, edge.p2.y)), edge.p1.x, -1 if edge.dy() > 0 else 1, False)


def nearest_owners(edge, found, net, layer):
    """(length, distance, owner) in nm of each stretch of an edge of net, by the nearest of the found boxes."""
    spans = []
    for box, owner in found:
        if edge.horizontal:
            low, high = max(edge.start, box.left), min(edge.end, box.right)
            near = box.bottom if edge.sign > 0 else box.top
        else:
            low, high = max(edge.start, box.bottom), min(edge.end, box.top)
            near = box.left if edge.sign > 0 else box.right
        distance = (near - edge.position) * edge.sign
        if distance <= 0:
            raise CapacitanceError(f"{layer} of {net} touches {layer} of {owner}")
        spans.append((low, high, distance, owner))
    cuts = sorted({value for low, high, _, _ in spans for value in (low, high)})
    stretches = []
    for low, high in zip(cuts, cuts[1:]):
        covering = [(distance, owner) for first, last, distance, owner in spans if first <= low and last >= high]
        if covering:
            distance, owner = min(covering, key=lambda item: item[0])
            stretches.append((high - low, distance, owner))
    return stretches


def side_coupling(shapes, net, neighbours, coupling):
    """Same-layer coupling of one net's shapes to each other owner, in farads.

    Each edge couples to the nearest shape in front of it within the halo,
    and a shape of the net itself shields what lies behind it as any other
    does.  Each stretch adds the layer's coefficient times its length over
    its distance plus the layer's offset.  Edges are taken from the net's
    side only, so a pair of parallel wires counts once."""
    halo = round(coupling.halo * 1000)
    farads = defaultdict(float)
    for layer, region in shapes.items():
        if layer not in SIDE_LAYERS:
            continue
        if layer not in coupling.sidewall:
            raise CapacitanceError(f"layer {layer} has no sidewall coupling coefficient")
        rule = coupling.sidewall[layer]
        index = neighbours.get(layer, Neighbours())
        for edge in outward_edges(region.merged()):
            found = index.overlapping(edge.strip(halo))
            for length, distance, owner in nearest_owners(edge, found, net, layer):
                if owner == net:
                    continue
                gap = distance / 1000 + rule.offset
                if gap <= 0:
                    raise CapacitanceError(f"{layer} of {net} is {distance} nm from {owner}, "
                                           f"within the kit's sidewall offset of {rule.offset} um")
                farads[owner] += rule.coefficient * (length / 1000) / gap * 1e-18
    return dict(farads)


def layout_neighbours(tracer, nets):
    """Neighbours per layer from the shapes of every net by layer name.

    Shapes of a layer on no net go in as UNTRACED.  Two nets that share a
    shape are refused, as their coupling would have no meaning."""
    neighbours = defaultdict(Neighbours)
    for layer in SIDE_LAYERS:
        remaining = tracer.priced(layer)
        owners = [(net, shapes[layer]) for net, shapes in nets.items() if layer in shapes]
        union = db.Region()
        for net, region in owners:
            if not (union & region).is_empty():
                shared = [name for name, other in owners if name != net and not (other & region).is_empty()]
                raise CapacitanceError(f"{layer} of {net} is traced on {shared[0]} as well")
            union += region
            neighbours[layer].add(region, net, layer)
        neighbours[layer].add(remaining - union, UNTRACED, layer)
    return dict(neighbours)


# command line

def read_wires(path):
    path = Path(path)
    try:
        wires = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise CapacitanceError(f"cannot read the wires {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise CapacitanceError(f"{path.name} is not JSON: {error}") from None
    if not isinstance(wires, dict):
        raise CapacitanceError(f"{path.name} is not an object of nets")
    return wires


def routed_shapes(wires, net, source):
    if net not in wires:
        raise CapacitanceError(f"net {net} is not in {source}")
    entry = wires[net]
    if not isinstance(entry, dict) or not isinstance(entry.get("routed"), list):
        raise CapacitanceError(f"net {net} in {source} does not hold a 'routed' list")
    return entry["routed"]


@dataclass
class Row:
    """One net's extracted capacitance and estimate in farads, split by what lies across.

    The extraction ties the substrate to the substrate net, so its capacitor
    to that net holds the substrate and that net's wiring together."""

    net: str
    extracted: float
    extracted_pairs: dict
    substrate_net: str
    substrate: float
    coupling: dict

    @property
    def estimate(self):
        return self.substrate + sum(self.coupling.values())

    @property
    def ratio(self):
        return self.extracted / self.estimate

    def extracted_to_substrate_net(self):
        return self.extracted_pairs[self.substrate_net]

    def estimate_to_substrate_net(self):
        return self.substrate + self.coupling.get(self.substrate_net, 0.0)


def compare(netlist, wires_path, gds_path, nets, table, coupling, substrate_net="vss"):
    """A Row for each net.

    Every net of the wires is traced, so that each shape in front of a
    traced edge is known by its net, and shapes on no net of the wires
    count as UNTRACED."""
    capacitors = read_capacitors(netlist)
    wires = read_wires(wires_path)
    tracer = NetTracer(gds_path)
    source = Path(wires_path).name
    traced = {}
    for net in wires:
        try:
            traced[net] = tracer.priced_trace(routed_shapes(wires, net, source))
        except CapacitanceError as error:
            raise CapacitanceError(f"net {net} in {source}: {error}") from None
    for net in nets:
        if net not in traced:
            raise CapacitanceError(f"net {net} is not in {source}")
    neighbours = layout_neighbours(tracer, traced)

    rows = []
    for net in nets:
        extracted = capacitors.total(net)
        if extracted is None:
            raise CapacitanceError(f"net {net} has no capacitor in {Path(netlist).name}")
        pairs = {}
        for (first, second), value in capacitors.pairs.items():
            if first != second and net.lower() in (first, second):
                pairs[second if first == net.lower() else first] = value
        if substrate_net.lower() not in pairs:
            raise CapacitanceError(f"net {net} has no capacitor to the substrate net {substrate_net} "
                                   f"in {Path(netlist).name}")
        pairs[substrate_net] = pairs.pop(substrate_net.lower())
        try:
            estimate = hand_estimate(traced[net], table)
            side = side_coupling(traced[net], net, neighbours, coupling)
        except CapacitanceError as error:
            raise CapacitanceError(f"net {net} in {source}: {error}") from None
        if estimate <= 0:
            raise CapacitanceError(f"net {net} in {source} has no metal shapes to estimate from")
        rows.append(Row(net, extracted, pairs, substrate_net, estimate, side))
    return rows


# partners below this in both figures are left out of the listing
LISTED = 0.1e-15


def report(row):
    """Lines of one net's comparison in fF."""
    femto = 1e15
    to_net = row.substrate_net
    others_extracted = row.extracted - row.extracted_to_substrate_net()
    others_estimate = row.estimate - row.estimate_to_substrate_net()
    lines = [
        f"{row.net}  extracted {row.extracted * femto:.3f} fF  estimate {row.estimate * femto:.3f} fF  "
        f"ratio {row.ratio:.2f}",
        f"  to {to_net} and the substrate  extracted {row.extracted_to_substrate_net() * femto:.3f} fF  "
        f"estimate {row.estimate_to_substrate_net() * femto:.3f} fF "
        f"(substrate {row.substrate * femto:.3f}, side {row.coupling.get(to_net, 0.0) * femto:.3f})",
        f"  to other nets  extracted {others_extracted * femto:.3f} fF  estimate {others_estimate * femto:.3f} fF",
    ]
    partners = (set(row.extracted_pairs) | set(row.coupling)) - {to_net}
    listed = [(row.extracted_pairs.get(other, 0.0), row.coupling.get(other, 0.0), other) for other in partners]
    for extracted, estimate, other in sorted(listed, key=lambda item: (-item[0], -item[1], item[2])):
        if max(extracted, estimate) >= LISTED:
            lines.append(f"    to {other}  extracted {extracted * femto:.3f} fF  estimate {estimate * femto:.3f} fF")
    return lines


def factor(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not a factor of 1 or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.capacitance",
                                     description="Extracted net capacitance against an estimate of the traced shapes.")
    parser.add_argument("netlist", help="flat SPICE netlist with the extracted capacitors")
    parser.add_argument("wires", help="JSON of each net's routed boxes in nm, the seeds of the trace")
    parser.add_argument("gds", help="GDS of the layout the netlist was extracted from")
    parser.add_argument("nets", nargs="+", metavar="net")
    parser.add_argument("--within", type=factor, metavar="FACTOR",
                        help="fail when a net's extracted over estimate is outside [1/FACTOR, FACTOR]")
    parser.add_argument("--substrate", default="vss", metavar="NET",
                        help="the net that the extraction ties the substrate to (vss)")
    arguments = parser.parse_args(argv)
    try:
        rows = compare(arguments.netlist, arguments.wires, arguments.gds, arguments.nets,
                       *kit_coefficients(), arguments.substrate)
    except CapacitanceError as error:
        print(f"capacitance comparison failed: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print("\n".join(report(row)))

    if arguments.within is None:
        return 0
    low, high = 1 / arguments.within, arguments.within
    outside = [(row.net, row.ratio) for row in rows if not low <= row.ratio <= high]
    for net, ratio in outside:
        print(f"net {net}: extracted over estimate {ratio:.3f} is outside [{low:.3f}, {high:.3f}]",
              file=sys.stderr)
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
