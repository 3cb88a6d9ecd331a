"""DC current of every wire and cut of the built front-end against the kit's limits.

The terminal currents come from an operating point of the schematic netlist at
ff_hot, read through a zero-volt source in series with every drain, source and
resistor end. Each net's wiring is traced in the built GDS from the contacts
under its terminals and from its labelled pins. Every merged metal polygon
becomes a grid of cells on the lines of its own edges and of the cuts that land
on it, linked by the sheet and cut resistances of the kit's Magic rules, and
the solved network gives the current of every cut and of every straight
cross-section of every polygon.
"""

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as linalg

from ..layout import LayoutError, read_gds
from ..magic_rules import kit_rules, read_resistance, reported_as, rule_file
from ..measure.capacitance import CapacitanceError, spice_value
from ..sizing.devices import SimulationError, SizingError
from ..sizing.simulate import header, parse, run
from ..sizing.tia import CLOAD, CPD
from ..tech import METALS, RPPD_CURRENT_MA_PER_UM, VIAS, TechnologyError, cut_current_ma, technology, wire_current_ma

CORNER = "ff_hot"
TOP = "tia"
SUPPLIES = ("vdd", "vss")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd",)
CUTS = ["Cont"] + [VIAS[metal] for metal in METALS[:-1]]

# Currents that no terminal record holds (gates, wells, the substrate) stay under
# this, in mA, or the record misses a path.
BALANCE_MA = 1e-3
# longest side of a grid cell, nm
STEP = 500
# largest ratio of two neighbouring grid steps
GRADING = 3.0
MOST_CELLS = 2_000_000


class CurrentDensityError(Exception):
    pass


# kit rules

def read_rules(path=None):
    """(ohm per square by metal, ohm per cut by via) of the nominal variant of the kit's Magic
    extraction rules, or of the rules in `path`."""
    with reported_as(CurrentDensityError):
        return read_resistance(*(kit_rules() if path is None else rule_file(path)))


# terminal record

@dataclass
class Terminal:
    device: str
    terminal: str
    net: str
    fingers: int
    of: int
    box: tuple
    current: float = None     # mA out of the device into the net at this column
    contacts: list = field(default_factory=list)
    width: int = None         # nm, the drawn width of a resistor's units

    @property
    def resistor(self):
        return self.terminal in ("a", "b")


def read_terminals(path):
    path = Path(path)
    if not path.is_file():
        raise CurrentDensityError(f"{path} does not exist")
    try:
        table = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise CurrentDensityError(f"{path.name} cannot be read: {problem}") from None
    if not isinstance(table, list) or not table:
        raise CurrentDensityError(f"{path.name} holds no list of terminals")
    found = []
    for index, entry in enumerate(table):
        where = f"{path.name} entry {index}"
        if not isinstance(entry, dict):
            raise CurrentDensityError(f"{where} is not a record")
        missing = [key for key in ("device", "terminal", "net", "fingers", "of", "box") if key not in entry]
        if missing:
            raise CurrentDensityError(f"{where} has no {', '.join(missing)}")
        device, terminal, net = entry["device"], entry["terminal"], entry["net"]
        if not all(isinstance(value, str) and value for value in (device, terminal, net)):
            raise CurrentDensityError(f"{where} has a device, terminal or net that is no name")
        if terminal not in ("d", "s", "a", "b"):
            raise CurrentDensityError(f"{where} has terminal '{terminal}', not d, s, a or b")
        fingers, of = entry["fingers"], entry["of"]
        if not all(isinstance(value, int) and not isinstance(value, bool) for value in (fingers, of)) \
                or not 0 < fingers <= of:
            raise CurrentDensityError(f"{where} serves {fingers!r} of {of!r} fingers")
        box = entry["box"]
        if (not isinstance(box, list) or len(box) != 4
                or not all(isinstance(value, int) and not isinstance(value, bool) for value in box)
                or box[0] >= box[2] or box[1] >= box[3]):
            raise CurrentDensityError(f"{where} has no box of four whole nm (x0, y0, x1, y1)")
        if entry.get("layer", "Metal1") != "Metal1":
            raise CurrentDensityError(f"{where} is on {entry['layer']}, and terminals are reached from Metal1")
        found.append(Terminal(device, terminal, net, fingers, of, tuple(box)))
    served = {}
    for entry in found:
        key = (entry.device, entry.terminal)
        total, of = served.get(key, (0, entry.of))
        if of != entry.of:
            raise CurrentDensityError(f"{path.name} gives {entry.device} two finger counts")
        served[key] = (total + entry.fingers, of)
    for (device, terminal), (total, of) in served.items():
        if total != of:
            raise CurrentDensityError(f"{path.name}: the {terminal} columns of {device} serve {total} of its "
                                      f"{of} fingers")
    return found


# operating point

@dataclass
class Line:
    fields: list

    @property
    def name(self):
        return self.fields[0]

    @property
    def positional(self):
        return [value for value in self.fields if "=" not in value]


def read_netlist(text):
    """{subcircuit: (ports, [Line])} of a SPICE netlist, names in lower case."""
    subckts, current = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise CurrentDensityError("the netlist continues a line with '+', which this reader does not take")
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise CurrentDensityError(f"a .subckt line names no subcircuit: {line}")
            current = fields[1]
            subckts[current] = (fields[2:], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(Line(fields))
    return subckts


@dataclass
class Device:
    kind: str            # mos or resistor
    instance: Line       # the line in the top subcircuit
    model: str           # the instance's subcircuit
    inner: Line = None   # the MOS line inside it
    nets: dict = None    # terminal -> net of the top subcircuit
    width: int = None    # nm, the drawn width of every unit of a resistor


def unit_width(model, rows):
    """The drawn width in nm that every resistor unit of a subcircuit states with w=."""
    widths = {}
    for row in rows:
        if row.positional[-1] not in RESISTOR_MODELS:
            continue
        stated = [value[2:] for value in row.fields if value.startswith("w=")]
        if len(stated) != 1:
            raise CurrentDensityError(f"the unit {row.name} of {model} states {len(stated)} widths w=, not one")
        try:
            widths[row.name] = round(spice_value(stated[0]) * 1e9)
        except CapacitanceError as error:
            raise CurrentDensityError(f"the unit {row.name} of {model} has the width w={stated[0]}: {error}") from None
        if widths[row.name] <= 0:
            raise CurrentDensityError(f"the unit {row.name} of {model} has the width w={stated[0]}, which is not "
                                      "a positive width")
    if len(set(widths.values())) != 1:
        listed = ", ".join(f"{name} {width} nm" for name, width in widths.items())
        raise CurrentDensityError(f"the units of {model} differ in width ({listed})")
    return next(iter(widths.values()))


def netlist_devices(subckts, top=TOP):
    """{device as the record names it, in lower case: Device} of the MOS devices and
    resistors of the top subcircuit."""
    if top not in subckts:
        raise CurrentDensityError(f"the netlist defines no subcircuit {top}")
    found = {}
    for line in subckts[top][1]:
        positional = line.positional
        if positional[0][0] != "x":
            continue
        model = positional[-1]
        if model not in subckts:
            raise CurrentDensityError(f"instance {positional[0]} of {top} uses {model}, which the netlist "
                                      "does not define")
        ports, lines = subckts[model]
        if len(positional) - 2 != len(ports):
            raise CurrentDensityError(f"instance {positional[0]} gives {len(positional) - 2} nets to the "
                                      f"{len(ports)} ports of {model}")
        outside = dict(zip(ports, positional[1:-1]))
        inner = [row for row in lines if row.name[0] == "x"]
        kinds = {row.positional[-1] for row in inner}
        name = positional[0][1:]
        if kinds & set(RESISTOR_MODELS):
            if kinds & set(MOS_MODELS):
                raise CurrentDensityError(f"{model} holds both resistors and MOS devices")
            for terminal in ("a", "b"):
                if terminal not in ports:
                    raise CurrentDensityError(f"the resistor {model} has no port {terminal}")
            found[name] = Device("resistor", line, model, nets={"a": outside["a"], "b": outside["b"]},
                                 width=unit_width(model, inner))
        for row in inner:
            if row.positional[-1] in MOS_MODELS:
                drain, source = row.positional[1], row.positional[3]
                found[f"{name}.{row.name}"] = Device("mos", line, model, row,
                                                     {"d": outside.get(drain), "s": outside.get(source)})
    return found


def sensed_netlist(text, terminals, top=TOP):
    """The netlist with a zero-volt source in series with every drain, source and resistor
    end of the record, and {(device, terminal): the source's current into the device}."""
    subckts = read_netlist(text)
    present = netlist_devices(subckts, top)
    recorded = {}
    for entry in terminals:
        recorded.setdefault(entry.device.lower(), (entry.device, {}))[1][entry.terminal] = entry.net
    missing = sorted(set(present) - set(recorded))
    extra = sorted(recorded[name][0] for name in set(recorded) - set(present))
    if missing:
        raise CurrentDensityError(f"the terminal record holds no {', '.join(missing)} of the netlist")
    if extra:
        raise CurrentDensityError(f"the netlist holds no {', '.join(extra)} of the terminal record")
    probes, added = {}, {}
    for name, device in present.items():
        original, nets = recorded[name]
        wanted = ("d", "s") if device.kind == "mos" else ("a", "b")
        if set(nets) != set(wanted):
            raise CurrentDensityError(f"the record gives {original} the terminals {', '.join(sorted(nets))}, "
                                      f"not {', '.join(wanted)}")
        for terminal in wanted:
            if device.nets[terminal] != nets[terminal].lower():
                raise CurrentDensityError(f"the record puts {terminal} of {original} on {nets[terminal]}, the "
                                          f"netlist on {device.nets[terminal]}")
        instance = device.instance.positional[0][1:]
        if device.kind == "mos":
            row = device.inner
            for terminal, position in (("d", 1), ("s", 3)):
                source = f"vsense_{row.name}_{terminal}"
                sources = added.setdefault(device.model, [])
                if source not in [line.name for line in sources]:
                    node = row.fields[position]
                    inner = f"{node}__{row.name}_{terminal}"
                    sources.append(Line([source, node, inner, "0"]))
                    row.fields[position] = inner
                probes[(original, terminal)] = f"i(v.xdut.x{instance}.{source})"
        else:
            ports = subckts[device.model][0]
            for terminal in ("a", "b"):
                position = 1 + ports.index(terminal)
                source = f"vsense_{instance}_{terminal}"
                node = device.instance.fields[position]
                inner = f"{node}__{instance}_{terminal}"
                added.setdefault(top, []).append(Line([source, node, inner, "0"]))
                device.instance.fields[position] = inner
                probes[(original, terminal)] = f"i(v.xdut.{source})"
    out = []
    for name, (ports, lines) in subckts.items():
        out.append(f".subckt {name} {' '.join(ports)}")
        out += [" ".join(line.fields) for line in added.get(name, []) + lines]
        out.append(f".ends {name}")
    return "\n".join(out) + "\n", probes


def bench(top=TOP):
    """Supplies, power-up, a dark photodiode of CPD and the load CLOAD."""
    return (f"Vdd vdd 0 {{vdd}}\nVss vss 0 0\nVpd pd 0 0\nIin 0 in dc 0\n"
            f"Xdut in out pd vdd vss {top}\nCin in 0 {CPD:g}\nCout out 0 {CLOAD:g}\n")


def probe_lines(probes):
    """Control lines that print every probe's current as 'c<k> = value' and each supply's
    current into the block, and the name of each probe's figure."""
    names = {key: f"c{index}" for index, key in enumerate(sorted(probes))}
    lines = "".join(f"let {names[key]} = {probes[key]}\nprint {names[key]}\n" for key in sorted(probes))
    lines += "let supply_vdd = -i(vdd)\nprint supply_vdd\nlet supply_vss = i(vss)\nprint supply_vss\n"
    return lines, names


def currents_from(figures, names):
    """({(device, terminal): mA into the device}, {supply: mA into the block at vdd, out at vss})."""
    currents = {}
    for key, name in names.items():
        if name not in figures:
            raise CurrentDensityError(f"the operating point printed no current for {key[0]} {key[1]} ({name})")
        value = figures[name] * 1e3
        if not math.isfinite(value):
            raise CurrentDensityError(f"the operating point gave {key[0]} {key[1]} a current of {value}")
        currents[key] = value
    supplies = {}
    for net in SUPPLIES:
        name = f"supply_{net}"
        if name not in figures or not math.isfinite(figures[name]):
            raise CurrentDensityError(f"the operating point printed no {name}")
        supplies[net] = figures[name] * 1e3
    return currents, supplies


def deck(text, probes, corner=CORNER):
    control, names = probe_lines(probes)
    try:
        heading = header(corner)
    except SizingError as error:
        raise CurrentDensityError(str(error)) from None
    return heading + text + bench() + ".control\nop\n" + control + ".endc\n.end\n", names


def operating_point(netlist, terminals, folder, corner=CORNER):
    """Terminal and supply currents at the operating point of the netlist, as currents_from gives them."""
    path = Path(netlist)
    if not path.is_file():
        raise CurrentDensityError(f"{path} does not exist")
    text, probes = sensed_netlist(path.read_text(), terminals)
    source, names = deck(text, probes, corner)
    try:
        figures = run(source, folder, expect=tuple(names.values()) + ("supply_vdd", "supply_vss"))
    except (SimulationError, SizingError) as error:
        raise CurrentDensityError(f"the operating point at {corner} failed: {error}") from None
    return currents_from(figures, names)


def currents_from_output(output, netlist_text, terminals):
    """The currents of an operating point from ngspice's printed output of the sensed deck."""
    _, probes = sensed_netlist(netlist_text, terminals)
    _, names = probe_lines(probes)
    return currents_from(parse(output), names)


def assign(terminals, currents):
    """Each column's current out of its device into the net: the device's terminal current
    times the share of its fingers that the column serves."""
    for entry in terminals:
        key = (entry.device, entry.terminal)
        if key not in currents:
            raise CurrentDensityError(f"the operating point gives no current for {entry.device} {entry.terminal}")
        entry.current = -currents[key] * entry.fingers / entry.of


# layout

@dataclass
class Polygon:
    metal: str
    shape: db.Polygon
    index: int


@dataclass
class Cut:
    layer: str
    box: db.Box
    below: int                 # polygon index of the metal below, None under a contact
    above: int


def _texts(cell, index):
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.position()))
        iterator.next()
    return found


class Layout:
    """Merged metal polygons, cuts and labelled pins of a flat GDS, in nm."""

    def __init__(self, gds, tech=None):
        try:
            tech = tech or technology()
            numbers = {name: tech.layer(name) for name in METALS + CUTS}
            pins = {name: (tech.layer(name, "pin"), tech.layer(name, "text")) for name in METALS}
        except TechnologyError as error:
            raise CurrentDensityError(str(error)) from None
        try:
            layout, top = read_gds(gds, CurrentDensityError)
        except LayoutError as error:
            raise CurrentDensityError(str(error)) from None
        scale = layout.dbu * 1000

        def region(number, datatype):
            index = layout.find_layer(number, datatype)
            found = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            if scale != 1:
                found.transform(db.ICplxTrans(scale))
            return found

        self.polygons, self.by_metal = [], {}
        for metal in METALS:
            shapes = []
            for shape in region(*numbers[metal]).merged().each():
                if any(edge.dx() and edge.dy() for edge in shape.each_edge()):
                    raise CurrentDensityError(f"a {metal} polygon at {shape.bbox()} has a slanted edge, "
                                              "and only Manhattan shapes are measured")
                polygon = Polygon(metal, shape, len(self.polygons))
                self.polygons.append(polygon)
                shapes.append(polygon)
            self.by_metal[metal] = shapes
        if not self.polygons:
            raise CurrentDensityError(f"{Path(gds).name} holds no metal")
        self.cuts = {}
        for cut in CUTS:
            boxes = []
            for shape in region(*numbers[cut]).merged().each():
                if not shape.is_box():
                    raise CurrentDensityError(f"a {cut} shape at {shape.bbox()} is no rectangle")
                boxes.append(shape.bbox())
            self.cuts[cut] = boxes
        self.pins = []
        for metal, (pin, text) in pins.items():
            shapes = [shape.bbox() for shape in region(*pin).merged().each()]
            index = layout.find_layer(*text)
            if index is None:
                continue
            for string, position in _texts(top, index):
                point = db.Point(int(round(position.x * scale)), int(round(position.y * scale)))
                found = [shape for shape in shapes if shape.contains(point)]
                if not found:
                    raise CurrentDensityError(f"the label {string} on {metal} lies on no {metal} pin shape")
                self.pins.append((string, metal, found[0]))
        self._boxes = {metal: np.array([[p.shape.bbox().left, p.shape.bbox().bottom, p.shape.bbox().right,
                                         p.shape.bbox().top] for p in shapes], dtype=np.int64).reshape(-1, 4)
                       for metal, shapes in self.by_metal.items()}

    def at(self, metal, box):
        """Polygons of `metal` that overlap `box` with some area."""
        boxes = self._boxes[metal]
        near = np.nonzero((boxes[:, 0] < box.right) & (boxes[:, 2] > box.left) &
                          (boxes[:, 1] < box.top) & (boxes[:, 3] > box.bottom))[0]
        found = []
        for k in near:
            shape = self.by_metal[metal][k].shape
            # a cut inside its metal, the usual case, needs no boolean
            if shape.inside(box.center()) or not (db.Region(shape) & db.Region(box)).is_empty():
                found.append(self.by_metal[metal][k])
        return found


@dataclass
class Net:
    name: str
    polygons: list
    cuts: list
    pins: list             # (metal, box, [polygon index]) where the current leaves


def trace(layout, terminals):
    """{net: Net} of every net of the record, found by connectivity from the contacts under
    its terminals and from its labelled pins. Sets each terminal's contacts."""
    parent = list(range(len(layout.polygons)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    cuts = []
    for metal, via in VIAS.items():
        above = METALS[METALS.index(metal) + 1]
        for box in layout.cuts[via]:
            lower, upper = layout.at(metal, box), layout.at(above, box)
            if len(lower) > 1 or len(upper) > 1:
                raise CurrentDensityError(f"a {via} cut at {box} lands on {len(lower)} {metal} and "
                                          f"{len(upper)} {above} polygons")
            if lower and upper:
                cuts.append(Cut(via, box, lower[0].index, upper[0].index))
                parent[find(lower[0].index)] = find(upper[0].index)

    names = {}
    contacts = layout.cuts["Cont"]
    centres = np.array([[(b.left + b.right) / 2, (b.bottom + b.top) / 2] for b in contacts]).reshape(-1, 2)
    for entry in terminals:
        x0, y0, x1, y1 = entry.box
        chosen = np.nonzero((centres[:, 0] > x0) & (centres[:, 0] < x1) &
                            (centres[:, 1] > y0) & (centres[:, 1] < y1))[0]
        if not len(chosen):
            raise CurrentDensityError(f"no contact lands in the {entry.terminal} box {entry.box} of {entry.device}")
        entry.contacts = []
        for k in chosen:
            metal = layout.at("Metal1", contacts[k])
            if len(metal) != 1:
                raise CurrentDensityError(f"the contact at {contacts[k]} of {entry.device} {entry.terminal} lies "
                                          f"under {len(metal)} Metal1 polygons, not one")
            entry.contacts.append(Cut("Cont", contacts[k], None, metal[0].index))
            names.setdefault(find(metal[0].index), set()).add(entry.net)
    pins = {}
    for net, metal, box in layout.pins:
        found = layout.at(metal, box)
        if not found:
            raise CurrentDensityError(f"the pin {net} on {metal} at {box} has no {metal} drawn under it")
        for polygon in found:
            names.setdefault(find(polygon.index), set()).add(net)
        pins.setdefault(net, []).append((metal, box, [polygon.index for polygon in found]))

    roots = {}
    for root, found in names.items():
        if len(found) > 1:
            raise CurrentDensityError(f"the wiring joins the nets {', '.join(sorted(found))}")
        roots.setdefault(next(iter(found)), set()).add(root)
    nets = {}
    for name in sorted({entry.net for entry in terminals}):
        polygons = [polygon for polygon in layout.polygons if find(polygon.index) in roots.get(name, ())]
        members = {polygon.index for polygon in polygons}
        nets[name] = Net(name, polygons, [cut for cut in cuts if cut.below in members],
                         pins.get(name, []) if name in SUPPLIES else [])
    return nets


# the network of one net

@dataclass
class Grid:
    polygon: Polygon
    xs: np.ndarray
    ys: np.ndarray
    inside: np.ndarray     # cells [row, column]
    node: np.ndarray       # node number of each cell inside, -1 outside

    def cells(self, box):
        """(rows, columns, areas) of the cells inside the polygon whose centres lie in box."""
        cx, cy = (self.xs[:-1] + self.xs[1:]) / 2, (self.ys[:-1] + self.ys[1:]) / 2
        columns = np.nonzero((cx > box.left) & (cx < box.right))[0]
        rows = np.nonzero((cy > box.bottom) & (cy < box.top))[0]
        r, c = np.meshgrid(rows, columns, indexing="ij")
        keep = self.inside[r, c]
        r, c = r[keep], c[keep]
        return r, c, np.diff(self.xs)[c].astype(float) * np.diff(self.ys)[r]


def refine(lines, step=STEP, grading=GRADING):
    """Grid lines through every given coordinate, whose steps grow by at most `grading`
    from one to the next and are no longer than `step`."""
    lines = np.unique(np.asarray(lines, dtype=np.int64))
    for _ in range(256):
        gaps = np.diff(lines)
        if len(gaps) < 2:
            break
        extra = [lines[k] + int(grading * gaps[k - 1]) for k in np.nonzero(gaps[1:] > grading * gaps[:-1] + 1)[0] + 1]
        extra += [lines[k + 1] - int(grading * gaps[k + 1]) for k in np.nonzero(gaps[:-1] > grading * gaps[1:] + 1)[0]]
        if not extra:
            break
        lines = np.unique(np.r_[lines, extra])
    else:
        raise CurrentDensityError("the grid's grading did not settle in 256 rounds")
    gaps = np.diff(lines)
    long = np.nonzero(gaps > step)[0]
    parts = np.ceil(gaps[long] / step).astype(np.int64)
    extra = [lines[k] + np.round(np.arange(1, n) * gaps[k] / n).astype(np.int64) for k, n in zip(long, parts)]
    return np.unique(np.concatenate([lines] + extra))


def grid(polygon, boxes, step=STEP):
    """The polygon's own grid: lines on its vertices and on the edges of `boxes`, clipped to it."""
    bbox = polygon.shape.bbox()
    points = list(polygon.shape.each_point_hull())
    for hole in range(polygon.shape.holes()):
        points += list(polygon.shape.each_point_hole(hole))
    xs, ys = [point.x for point in points], [point.y for point in points]
    for box in boxes:
        xs += [min(max(box.left, bbox.left), bbox.right), min(max(box.right, bbox.left), bbox.right)]
        ys += [min(max(box.bottom, bbox.bottom), bbox.top), min(max(box.top, bbox.bottom), bbox.top)]
    xs, ys = refine(xs, step), refine(ys, step)
    if (len(xs) - 1) * (len(ys) - 1) > MOST_CELLS:
        raise CurrentDensityError(f"the {polygon.metal} polygon at {bbox} needs {(len(xs) - 1) * (len(ys) - 1)} "
                                  f"grid cells, over {MOST_CELLS}")
    # a cell is inside where an odd count of vertical edges lies left of it
    toggles = np.zeros((len(ys) - 1, len(xs)), dtype=np.int8)
    cy = (ys[:-1] + ys[1:]) / 2
    for edge in polygon.shape.each_edge():
        if edge.dx() == 0 and edge.dy() != 0:
            low, high = sorted((edge.p1.y, edge.p2.y))
            toggles[(cy > low) & (cy < high), np.searchsorted(xs, edge.p1.x)] ^= 1
    inside = (np.cumsum(toggles, axis=1)[:, :-1] % 2).astype(bool)
    return Grid(polygon, xs, ys, inside, np.full(inside.shape, -1, dtype=np.int64))


@dataclass
class Section:
    """The current across one straight run of one grid line of a polygon."""
    net: str
    layer: str
    polygon: int
    vertical: bool         # the line runs along y and the current crosses it along x
    line: int              # index of the line in its polygon's grid
    at: int                # the line's coordinate, nm
    low: int
    high: int
    current: float
    limit: float

    @property
    def width(self):
        return self.high - self.low

    @property
    def usage(self):
        return abs(self.current) / self.limit

    def where(self):
        axis, other = ("x", "y") if self.vertical else ("y", "x")
        return (f"{self.width / 1000:.3f} um across, {axis} {self.at / 1000:.3f} {other} {self.low / 1000:.3f} "
                f"to {self.high / 1000:.3f} um")


@dataclass
class CutItem:
    net: str
    layer: str
    box: db.Box
    current: float         # mA upward, or out of the contact into Metal1
    limit: float

    @property
    def usage(self):
        return abs(self.current) / self.limit

    def where(self):
        size = f", {self.box.width() / 1000:.2f} by {self.box.height() / 1000:.2f} um" \
            if self.layer == "Cont" and self.box.width() != self.box.height() else ""
        return f"cut at {self.box.center().x / 1000:.3f} {self.box.center().y / 1000:.3f} um{size}"


@dataclass
class Solved:
    net: str
    nodes: int
    carried: float         # the larger of the sums of what enters and what leaves at terminals, mA
    residual: float        # what the fixed node of a part without a pin takes, mA
    power: float           # dissipated in the wiring, uW
    cuts: list
    sections: list


class Network:
    """Nodes, links and injections of one net's grids and cuts."""

    def __init__(self):
        self.count = 0
        self.rows, self.columns, self.values = [], [], []
        self.injected = []

    def nodes(self, count):
        first = self.count
        self.count += count
        return first

    def link(self, a, b, conductance):
        self.rows.append(np.asarray(a))
        self.columns.append(np.asarray(b))
        self.values.append(np.asarray(conductance, dtype=float))

    def inject(self, nodes, current):
        self.injected.append((np.asarray(nodes), np.asarray(current, dtype=float)))

    def matrices(self):
        a, b = np.concatenate(self.rows), np.concatenate(self.columns)
        adjacency = sparse.coo_matrix((np.concatenate(self.values), (a, b)), shape=(self.count, self.count)).tocsr()
        adjacency = adjacency + adjacency.T
        injection = np.zeros(self.count)
        for nodes, current in self.injected:
            np.add.at(injection, nodes, current)
        return adjacency, injection


def head_limit(entry):
    """mA that the contact bar across a head of the resistor unit may carry."""
    if entry.width is None:
        raise CurrentDensityError(f"the {entry.terminal} end of {entry.device} has no unit width from the netlist")
    return RPPD_CURRENT_MA_PER_UM * entry.width / 1000


def solve(net, terminals, sheet, resistance, step=STEP):
    """The cut and cross-section currents of one net."""
    contacts = [(entry, cut) for entry in terminals if entry.net == net.name for cut in entry.contacts]
    lines = {}
    for cut in net.cuts:
        lines.setdefault(cut.below, []).append(cut.box)
        lines.setdefault(cut.above, []).append(cut.box)
    for _, cut in contacts:
        lines.setdefault(cut.above, []).append(cut.box)
    for _, box, indices in net.pins:
        for index in indices:
            lines.setdefault(index, []).append(box)

    network, grids, links = Network(), {}, {}
    for polygon in net.polygons:
        found = grid(polygon, lines.get(polygon.index, []), step)
        cells = int(found.inside.sum())
        found.node[found.inside] = np.arange(network.nodes(cells), network.count)
        grids[polygon.index] = found
        rsh = sheet[polygon.metal]
        dx, dy = np.diff(found.xs).astype(float), np.diff(found.ys).astype(float)
        r, c = np.nonzero(found.inside[:, :-1] & found.inside[:, 1:])
        across = dy[r] / (rsh * (dx[c] + dx[c + 1]) / 2)
        network.link(found.node[r, c], found.node[r, c + 1], across)
        vr, vc = np.nonzero(found.inside[:-1, :] & found.inside[1:, :])
        along = dx[vc] / (rsh * (dy[vr] + dy[vr + 1]) / 2)
        network.link(found.node[vr, vc], found.node[vr + 1, vc], along)
        links[polygon.index] = ((r, c, across), (vr, vc, along))

    # a cut is a node between the cells it covers, each half of its resistance shared by area
    cut_links = []
    for cut in net.cuts:
        middle = network.nodes(1)
        below = None
        for index in (cut.below, cut.above):
            r, c, area = grids[index].cells(cut.box)
            if not len(r):
                raise CurrentDensityError(f"the {cut.layer} cut at {cut.box} covers no cell of its "
                                          f"{grids[index].polygon.metal}")
            conductance = 2 / resistance[cut.layer] * area / area.sum()
            network.link(grids[index].node[r, c], np.full(len(r), middle), conductance)
            if index == cut.below:
                below = (grids[index].node[r, c], conductance)
        cut_links.append((cut, middle, below))

    for entry, cut in contacts:
        r, c, area = grids[cut.above].cells(cut.box)
        if not len(r):
            raise CurrentDensityError(f"the contact at {cut.box} covers no Metal1 cell")
        network.inject(grids[cut.above].node[r, c], entry.current / len(entry.contacts) * area / area.sum())

    fixed = np.zeros(network.count, dtype=bool)
    for _, box, indices in net.pins:
        for index in indices:
            r, c, _ = grids[index].cells(box)
            fixed[grids[index].node[r, c]] = True
    if net.name in SUPPLIES and not fixed.any():
        raise CurrentDensityError(f"{net.name} has no pin to take its current out")
    if not network.count:
        raise CurrentDensityError(f"{net.name} has no metal")
    adjacency, injection = network.matrices()

    # a part without a pin must balance, and one of its nodes is held
    parts, label = csgraph.connected_components(adjacency, directed=False)
    residual = 0.0
    for part in range(parts):
        members = np.nonzero(label == part)[0]
        if fixed[members].any():
            continue
        total, moved = injection[members].sum(), np.abs(injection[members]).sum() / 2
        if net.name in SUPPLIES and moved > BALANCE_MA:
            raise CurrentDensityError(f"{moved:.4f} mA of {net.name} has no metal path to its pin")
        if abs(total) > BALANCE_MA:
            raise CurrentDensityError(f"the currents into a part of {net.name} without a pin add up to {total:.4f} mA")
        residual = max(residual, abs(total))
        fixed[members[0]] = True

    laplacian = (sparse.diags(np.asarray(adjacency.sum(axis=1)).ravel()) - adjacency).tocsr()
    free = np.nonzero(~fixed)[0]
    potential = np.zeros(network.count)
    if len(free):
        reduced = laplacian[free][:, free].tocsc()
        solution = linalg.spsolve(reduced, injection[free])
        if not np.all(np.isfinite(solution)):
            raise CurrentDensityError(f"the network of {net.name} has no solution")
        error = np.abs(reduced @ solution - injection[free]).max()
        if error > 1e-9 * max(1.0, np.abs(injection).sum()):
            raise CurrentDensityError(f"the network of {net.name} solves only to {error:.2e} mA")
        potential[free] = solution

    carried = max(injection[injection > 0].sum(), -injection[injection < 0].sum())
    solved = Solved(net.name, network.count, float(carried), residual, float(injection @ potential), [], [])
    # A contact that two records share carries both currents. A contact bar across an rppd
    # head carries its unit's whole current, so it is held to the rppd rating for the unit's
    # drawn width, and a square contact to one contact's limit.
    shares = {}
    for entry, cut in contacts:
        key = (cut.box.left, cut.box.bottom, cut.box.right, cut.box.top)
        box, current, limit = shares.get(key, (cut.box, 0.0, cut_current_ma("Cont")))
        if entry.resistor and cut.box.width() != cut.box.height():
            limit = head_limit(entry)
        shares[key] = (box, current + entry.current / len(entry.contacts), limit)
    solved.cuts = [CutItem(net.name, "Cont", box, current, limit) for box, current, limit in shares.values()]
    for cut, middle, (nodes, conductance) in cut_links:
        current = float(((potential[nodes] - potential[middle]) * conductance).sum())
        solved.cuts.append(CutItem(net.name, cut.layer, cut.box, current, cut_current_ma(cut.layer)))

    for index, found in grids.items():
        (r, c, across), (vr, vc, along) = links[index]
        ny, nx = found.inside.shape
        flow = np.zeros((ny, max(nx - 1, 0)))
        flow[r, c] = (potential[found.node[r, c]] - potential[found.node[r, c + 1]]) * across
        present = np.zeros(flow.shape, dtype=bool)
        present[r, c] = True
        solved.sections += _sections(net.name, found, True, flow, present)
        flow = np.zeros((max(ny - 1, 0), nx))
        flow[vr, vc] = (potential[found.node[vr, vc]] - potential[found.node[vr + 1, vc]]) * along
        present = np.zeros(flow.shape, dtype=bool)
        present[vr, vc] = True
        solved.sections += _sections(net.name, found, False, flow.T, present.T)
    return solved


def _sections(net, found, vertical, flow, present):
    """Cross-sections along each inner grid line: each contiguous run of links across it.
    flow and present are indexed [cell along the line, line]."""
    metal = found.polygon.metal
    lines, across = (found.xs, found.ys) if vertical else (found.ys, found.xs)
    sections = []
    for k in np.nonzero(present.any(axis=0))[0]:
        edges = np.diff(np.r_[0, present[:, k].astype(np.int8), 0])
        for start, stop in zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]):
            low, high = int(across[start]), int(across[stop])
            sections.append(Section(net, metal, found.polygon.index, vertical, int(k) + 1, int(lines[k + 1]), low,
                                    high, float(flow[start:stop, k].sum()), wire_current_ma(metal, high - low)))
    return sections


# the check

@dataclass
class Result:
    solved: dict
    supplies: dict
    recorded: dict
    notes: list
    seconds: dict

    def items(self):
        for solved in self.solved.values():
            yield from solved.cuts
            yield from solved.sections

    def over(self):
        return [item for item in self.items() if item.usage > 1]

    def worst(self):
        """{(net, layer): (the item of the greatest usage, count of items)}."""
        table = {}
        for item in self.items():
            key = (item.net, item.layer)
            best, count = table.get(key, (None, 0))
            table[key] = (item if best is None or item.usage > best.usage else best, count + 1)
        return table


def least_limit(tech=None):
    """The smallest current that any cut, or any wire of its metal's least width, may carry."""
    tech = tech or technology()
    return min([cut_current_ma(cut) for cut in CUTS] +
               [wire_current_ma(metal, tech.metal_width(metal)) for metal in METALS])


def inner_links(netlist_text, currents, terminals):
    """Bounds for the links between the units of a series resistor, which no record places:
    each carries the resistor's current, which must stay under the least limit."""
    notes, least = [], least_limit()
    subckts = read_netlist(netlist_text)
    names = {entry.device.lower(): entry.device for entry in terminals}
    for name, device in netlist_devices(subckts).items():
        if device.kind != "resistor":
            continue
        ports, lines = subckts[device.model]
        inner = {node for row in lines for node in row.positional[1:-1]} - set(ports)
        if not inner:
            continue
        original = names[name]
        current = max(abs(currents[(original, "a")]), abs(currents[(original, "b")]))
        if current > least:
            raise CurrentDensityError(f"{original} carries {current:.4f} mA through the links between its units, "
                                      f"which no record places, over the least limit of any wire or cut, {least} mA")
        notes.append(f"the links between the units of {original} carry its {current:.4f} mA, under the least "
                     f"limit of any wire or cut, {least} mA")
    return notes


def check(gds, terminals_path, netlist, runs=None, rules=None, step=STEP, currents=None):
    """Measure every net of the record. `currents`, as currents_from gives them, stand in
    for the operating point, which otherwise runs in the folder `runs`."""
    seconds, start = {}, time.monotonic()
    sheet, resistance = read_rules(rules)
    terminals = read_terminals(terminals_path)
    path = Path(netlist)
    if not path.is_file():
        raise CurrentDensityError(f"{path} does not exist")
    text = path.read_text()
    if currents is None:
        if runs is None:
            raise CurrentDensityError("the operating point needs a run folder")
        currents = operating_point(netlist, terminals, runs)
    else:
        sensed_netlist(text, terminals)
    device_currents, supplies = currents
    assign(terminals, device_currents)
    devices = netlist_devices(read_netlist(text))
    for entry in terminals:
        if entry.resistor:
            entry.width = devices[entry.device.lower()].width
    notes = inner_links(text, device_currents, terminals)
    seconds["operating point"] = time.monotonic() - start

    # the record's draw on each supply against the operating point's
    recorded = {}
    for net in SUPPLIES:
        drawn = sum(entry.current for entry in terminals if entry.net == net) * (-1 if net == "vdd" else 1)
        recorded[net] = drawn
        if net in supplies and abs(drawn - supplies[net]) > BALANCE_MA + 1e-3 * abs(supplies[net]):
            raise CurrentDensityError(f"the record's terminals draw {drawn:.4f} mA on {net}, and the operating "
                                      f"point {supplies[net]:.4f} mA")

    start = time.monotonic()
    nets = trace(Layout(gds), terminals)
    seconds["tracing"] = time.monotonic() - start
    start = time.monotonic()
    solved = {name: solve(net, terminals, sheet, resistance, step) for name, net in nets.items()}
    seconds["solving"] = time.monotonic() - start
    return Result(solved, supplies, recorded, notes, seconds)


def stretches(items):
    """Items over their limits, with the cross-sections of one straight run of a wire (the
    same polygon, orientation and extent on neighbouring grid lines) taken together as
    (worst section, first line's coordinate, last line's coordinate)."""
    runs, cuts = {}, []
    for item in items:
        if isinstance(item, CutItem):
            cuts.append((item, None, None))
        else:
            runs.setdefault((item.net, item.polygon, item.vertical, item.low, item.high), []).append(item)
    found = []
    for group in runs.values():
        group.sort(key=lambda item: item.line)
        start = 0
        for k in range(1, len(group) + 1):
            if k == len(group) or group[k].line != group[k - 1].line + 1:
                part = group[start:k]
                found.append((max(part, key=lambda item: item.usage), part[0].at, part[-1].at))
                start = k
    return sorted(cuts + found, key=lambda entry: -entry[0].usage)


def instance_at(places, item):
    if not places:
        return ""
    if isinstance(item, CutItem):
        x, y = item.box.center().x, item.box.center().y
    else:
        middle = (item.low + item.high) // 2
        x, y = (item.at, middle) if item.vertical else (middle, item.at)
    inside = [name for name, (x0, y0, x1, y1) in places.items() if x0 <= x <= x1 and y0 <= y <= y1]
    return f" in {inside[0]}" if inside else ""


def read_places(path):
    path = Path(path)
    if not path.is_file():
        raise CurrentDensityError(f"{path} does not exist")
    try:
        table = json.loads(path.read_text())
        return {name: tuple(entry["box"]) for name, entry in table.items()}
    except (UnicodeDecodeError, json.JSONDecodeError, AttributeError, KeyError, TypeError) as problem:
        raise CurrentDensityError(f"{path.name} gives no box for every instance: {problem}") from None


def report(result, places=None):
    """Lines of the worst item per layer of each net that carries current, the nets that
    carry none, what is left out, and every item over its limit."""
    lines = [f"{'net':<5} {'layer':<9} {'items':>6} {'worst mA':>9} {'limit mA':>9} {'usage':>6}  where"]
    idle = []
    for name, solved in sorted(result.solved.items()):
        if solved.carried <= BALANCE_MA:
            idle.append(name)
            continue
        for (net, layer), (item, count) in sorted(result.worst().items()):
            if net == name:
                lines.append(f"{net:<5} {layer:<9} {count:>6} {abs(item.current):>9.4f} {item.limit:>9.3f} "
                             f"{item.usage:>6.0%}  {item.where()}{instance_at(places, item)}")
    if idle:
        lines.append(f"no DC current over {BALANCE_MA} mA on {', '.join(idle)}")
    for net in SUPPLIES:
        if net in result.supplies:
            lines.append(f"{net}: the terminals draw {result.recorded[net]:.4f} mA, the supply "
                         f"{result.supplies[net]:.4f} mA")
    lines += [f"left out: {note}" for note in result.notes]
    for item, first, last in stretches(result.over()):
        span = "" if first is None or first == last else \
            f", on every line from {first / 1000:.3f} to {last / 1000:.3f} um"
        lines.append(f"over {item.net} {item.layer} {item.where()}{span}{instance_at(places, item)}: "
                     f"{abs(item.current):.4f} mA, {item.usage:.0%} of {item.limit:.3f} mA")
    return lines


def listing(result):
    """One line for every cut and cross-section."""
    return [f"{item.net} {item.layer} {item.current:.6f} {item.limit:.3f} {item.where()}" for item in result.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.checks.current_density",
                                     description="DC current of every wire and cut of the built tia at ff_hot.")
    parser.add_argument("gds", help="GDS of the built tia")
    parser.add_argument("terminals", help="JSON record of the devices' terminals")
    parser.add_argument("netlist", help="the schematic netlist of tia")
    parser.add_argument("--runs", default="build/current_density", help="folder of the operating-point run")
    parser.add_argument("--places", help="JSON of the instances' outlines, to name where an item lies")
    parser.add_argument("--rules", help="the kit's Magic extraction rules (default under PDK_ROOT)")
    parser.add_argument("--step", type=int, default=STEP, help=f"longest grid step in nm (default {STEP})")
    parser.add_argument("--listing", help="write every item's current to this file")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        places = read_places(arguments.places) if arguments.places else None
        result = check(arguments.gds, arguments.terminals, arguments.netlist, arguments.runs, arguments.rules,
                       arguments.step)
    except CurrentDensityError as error:
        print(f"current-density check cannot run: {error}", file=sys.stderr)
        return 2
    for line in report(result, places):
        print(line)
    if arguments.listing:
        Path(arguments.listing).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.listing).write_text("\n".join(listing(result)) + "\n")
    over = result.over()
    timing = ", ".join(f"{name} {value:.1f} s" for name, value in result.seconds.items())
    print(f"{len(over)} of {sum(1 for _ in result.items())} items over their limits; {timing}; "
          f"{time.monotonic() - started:.1f} s in all")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
