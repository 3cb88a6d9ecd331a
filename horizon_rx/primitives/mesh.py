"""Supply mesh parts: TopVia1 landings and a mesh cell that ties device rails to straps.

A mesh here is a vss strap on Metal5 and a vdd strap on TopMetal1 over each
row of rails, with spines on both layers at the sides. A rail carries Metal3
to Metal5 over its length on via arrays, a vss rail reaches its strap on
Metal5 and a vdd rail through TopVia1 cuts on TopMetal1, so neither net
crosses the other. `SupplyMesh` draws that around two inverters, the
smallest cell in which both nets carry current, for signoff's DRC and LVS.
"""

from ..layout import Drawing, LayoutError, Primitive, box, check_count, flatten, new_design
from ..tech import snap
from .composite import Inverter
from .via import ViaArray

STRAP_HEIGHT = 2000
SPINE_WIDTH = 3000


def top_vias(target, metal5, net, dry=False):
    """TopVia1 cuts inside a Metal5 box, as many as its TV1.c enclosure leaves room for, with
    the TopMetal1 pad around them (TV1.d, TM1.a); returns the pad. `target` draws with
    add(layer, x0, y0, x1, y1, net); dry=True only returns the pad."""
    tech = target.tech
    cut, space = tech.via_size("TopVia1"), tech.via_space("TopVia1")
    inside, outside = tech.enclosure("TopVia1", "Metal5")[0], tech.enclosure("TopVia1", "TopMetal1")[0]
    columns = (metal5.width() - 2 * inside + space) // (cut + space)
    rows = (metal5.height() - 2 * inside + space) // (cut + space)
    if columns < 1 or rows < 1:
        raise LayoutError(f"a {metal5.width()} by {metal5.height()} nm Metal5 box holds no TopVia1 (TV1.a, TV1.c)")
    width, height = columns * cut + (columns - 1) * space, rows * cut + (rows - 1) * space
    x0 = snap(metal5.center().x - width // 2, up=False)
    y0 = snap(metal5.center().y - height // 2, up=False)
    least = tech.metal_width("TopMetal1")
    grow_x = max(outside, (least - width + 1) // 2)
    grow_y = max(outside, (least - height + 1) // 2)
    pad = box(snap(x0 - grow_x, up=False), snap(y0 - grow_y, up=False), snap(x0 + width + grow_x), snap(y0 + height + grow_y))
    if dry:
        return pad
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (cut + space), y0 + j * (cut + space)
            target.add("TopVia1", x, y, x + cut, y + cut, net)
    target.add("TopMetal1", pad.left, pad.bottom, pad.right, pad.top, net)
    return pad


class _Sink:
    """Lets top_vias draw into a laygo2 design of a primitive."""

    def __init__(self, tech, design):
        self.tech, self.design = tech, design

    def add(self, layer, x0, y0, x1, y1, net):
        from .composite import _rect
        _rect(self.design, layer, x0, y0, x1, y1)


class SupplyMesh(Primitive):
    """`count` strapped inverters side by side under a mesh: each inverter's vss rail
    strap joined on Metal5 to a vss strap below the row, its vdd rail strap through
    TopVia1 to a vdd strap above it, and spines on both layers at the two sides.
    Ports a (the inverters' gates, joined), y (their outputs, joined), vdd and vss,
    the supply pins on the straps."""

    ports = ("a", "y", "vdd", "vss")

    def __init__(self, tech, width_n=1000, fingers_n=2, width_p=2000, fingers_p=2, count=1, rail_width=1110,
                 name=None):
        super().__init__(tech)
        check_count("count", count, 1, "a mesh needs at least one inverter under it")
        self.inverter = Inverter(tech, width_n, fingers_n, width_p, fingers_p, straps=True, rail_width=rail_width)
        self.count = count
        self.cell = name or f"mesh_{self.inverter.cell}_x{count}"

    def draw(self):
        tech, inverter = self.tech, self.inverter
        design = new_design(self.cell)
        from .composite import _pin, _rect
        cell = inverter.drawing
        outline = cell.bbox()
        pitch = snap(outline.width() + 2000)
        sink = _Sink(tech, design)
        d = Drawing()
        for k in range(self.count):
            d.extend(cell, dx=k * pitch)
        for layer, shape in d.rects:
            _rect(design, layer, shape.left, shape.bottom, shape.right, shape.top)
        polygons = list(d.polygons)
        left, right = outline.left - 1000 - SPINE_WIDTH, outline.right + (self.count - 1) * pitch + 1000 + SPINE_WIDTH
        low = outline.bottom - 1000 - STRAP_HEIGHT
        high = outline.top + 1000 + STRAP_HEIGHT
        straps = {"vss": box(left, low, right, low + STRAP_HEIGHT), "vdd": box(left, high - STRAP_HEIGHT, right, high)}
        layers = {"vss": "Metal5", "vdd": "TopMetal1"}
        for net, shape in straps.items():
            _rect(design, layers[net], shape.left, shape.bottom, shape.right, shape.top)
            for x in (left, right - SPINE_WIDTH):
                _rect(design, layers[net], x, low, x + SPINE_WIDTH, high)
        gates, outputs = [], []
        for k in range(self.count):
            dx = k * pitch
            for net in ("vss", "vdd"):
                _, rail = cell.pins[net]
                rail = rail.moved(dx, 0)
                stack = ViaArray(tech, "Metal2", "Metal5", rail.width() - rail.width() % 10, rail.height(), pin=False)
                for layer, shape in stack.drawing.rects:
                    moved = shape.moved(rail.left + stack.width // 2, rail.bottom + stack.height // 2)
                    _rect(design, layer, moved.left, moved.bottom, moved.right, moved.top)
                if net == "vss":
                    _rect(design, "Metal5", rail.left, straps["vss"].top - 10, rail.right, rail.top)
                else:
                    pad = top_vias(sink, rail, net)
                    _rect(design, "TopMetal1", pad.left, pad.bottom, pad.right, straps["vdd"].bottom + 10)
            gates.append([shape.moved(dx, 0) for name, (_, shape) in cell.pins.items() if name in ("gn", "gp")])
            outputs.append(cell.pins["y"][1].moved(dx, 0))
        # gates and outputs joined on Metal3 above the rows' middle, so the ports are one net each
        self._join(design, gates, outputs, _rect, _pin)
        _pin(design, "vss", "Metal5", *_corners(straps["vss"]))
        _pin(design, "vdd", "TopMetal1", *_corners(straps["vdd"]))
        drawing = flatten(design)
        for layer, polygon in polygons:
            drawing.polygon(layer, polygon)
        return drawing

    def _join(self, design, gates, outputs, _rect, _pin):
        from .composite import _via
        tech = self.tech
        # each inverter's two gate pads, tied on Metal2 at its left end
        for pads in gates:
            lower, upper = sorted(pads, key=lambda shape: shape.bottom)
            x = lower.center().x
            _rect(design, "Metal2", x - 100, lower.bottom, x + 100, upper.top)
        if self.count > 1:
            y = min(shape.center().y for pads in gates for shape in pads)
            for k, pads in enumerate(gates):
                _via(design, tech, "Metal2", "Metal3", min(pads, key=lambda s: s.bottom).center().x, y, f"v2g{k}")
            _rect(design, "Metal3", gates[0][0].center().x - 145, y - 100, gates[-1][0].center().x + 145, y + 100)
            y = outputs[0].center().y
            for k, shape in enumerate(outputs):
                _via(design, tech, "Metal2", "Metal3", shape.center().x, y, f"v2y{k}")
            _rect(design, "Metal3", outputs[0].center().x - 145, y - 100, outputs[-1].center().x + 145, y + 100)
        lower = min(gates[0], key=lambda shape: shape.bottom)
        _pin(design, "a", "Metal2", *_corners(lower))
        _pin(design, "y", "Metal2", *_corners(outputs[0]))

    def subckt(self):
        """The inverters' devices, flat, with both gates on a."""
        nets = {"gn": "a", "gp": "a", "y": "y", "vdd": "vdd", "vss": "vss"}
        body = [line.split() for line in self.inverter.subckt().splitlines()[1:-1]]
        lines = [f".subckt {self.cell} a y vdd vss"]
        for k in range(self.count):
            for name, *fields in body:
                nodes = [nets[node] for node in fields[:4]]
                lines.append(" ".join([f"{name}_{k}", *nodes, *fields[4:]]))
        lines.append(f".ends {self.cell}")
        return "\n".join(lines) + "\n"


def _corners(shape):
    return shape.left, shape.bottom, shape.right, shape.top
