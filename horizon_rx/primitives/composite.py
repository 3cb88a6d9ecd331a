"""Cells composed of rows and rings on the laygo2 grids.

`RingedDevice` is one MOS row inside its rings, the smallest cell that
passes LVS, because a MOS needs its body tied.  `InverterPair` is two
inverters A and B with interleaved fingers, the NMOS row inside the
substrate ring and the PMOS row inside an n-well ring within it.  Fingers
come in units of two around one drain column, so a pattern letter is one
unit of its inverter.
"""

import numpy as np
from laygo2.object.physical import Pin, Rect

from ..layout import LayoutError, Primitive, check_count, check_name, flatten, new_design
from ..tech import METALS, placement_grid, routing_grid, routing_pitch, snap
from .mos import MosRow, check_finger, check_kind, check_length, check_straps, single_device, um
from .rings import Ring, check_ring_width
from .via import ViaStack, short_name

# clearance from a row's shapes to the inside of its ring; covers Metal1
# space, pSD to ntap (pSD.d) and Activ space with room to spare
RING_CLEARANCE = 400
# NWell to the substrate ring's ptap (NW.f), with room to spare
WELL_CLEARANCE = 600
# where a device's gate pin sits: on its Metal1 track, or on a Metal2 pad past the row's left end
GATE_PINS = ("track", "left")


def _rect(design, layer, x0, y0, x1, y1):
    xs, ys = sorted((int(x0), int(x1))), sorted((int(y0), int(y1)))
    design.append(Rect(xy=np.array([[xs[0], ys[0]], [xs[1], ys[1]]]), layer=[layer, "drawing"]))


def _pin(design, name, layer, x0, y0, x1, y1):
    xs, ys = sorted((int(x0), int(x1))), sorted((int(y0), int(y1)))
    design.append(Pin(xy=np.array([[xs[0], ys[0]], [xs[1], ys[1]]]), layer=[layer, "pin"], netname=name, name=name))


def _place(design, tech, primitive, x, y, name):
    """Place a primitive's instance with its origin at (x, y) on the placement grid."""
    instance = primitive.instance(name=name)
    grid = placement_grid(tech, getattr(primitive, "length", None))
    pitch_x, pitch_y = grid.vgrid.range[1], grid.hgrid.range[1]
    if x % pitch_x or y % pitch_y:
        raise LayoutError(f"({x}, {y}) is off the placement grid of {pitch_x} by {pitch_y} nm")
    grid.place(instance, [x // pitch_x, y // pitch_y])
    design.append(instance)
    return instance


def _via(design, tech, bottom, top, x, y, name, rows=1, columns=1, fit_area=False):
    stack = ViaStack(tech, bottom=bottom, top=top, rows=rows, columns=columns, pin=False, fit_area=fit_area)
    instance = stack.instance(name=name)
    instance.xy = np.array([int(x), int(y)])
    design.append(instance)
    return stack


def _bar(design, net, layer, xs, y, height=200, minimum=800):
    """A horizontal bar over the columns xs, long enough for the metal's area rule."""
    x0, x1 = min(xs) - 200, max(xs) + 200
    if x1 - x0 < minimum:
        grow = (minimum - (x1 - x0)) // 2
        x0, x1 = x0 - grow, x1 + grow
    _rect(design, layer, x0, y - height // 2, x1, y + height // 2)
    _pin(design, net, layer, x0, y - height // 2, x1, y + height // 2)


# drain wiring of a strapped row with a wide rail, which carries the device's current:
# Metal2 this wide past the row, Via2 arrays onto a Metal3 bar as tall as the rail
WIDE_DRAIN = 400
WIDE_REACH = 800


def _reach(geometry):
    """Where a wide drain wire starts in a strapped column, in the row's own coordinates.

    It stops at the foot of the column's own Metal2. A column shorter than WIDE_REACH
    would otherwise let the wire run past it onto the Metal2 rail, which shorts the
    drain to the supply at fingers under about 1 um."""
    bottom, top = geometry.drain_span
    return max(top - WIDE_REACH, bottom)


def _drain_bar(design, tech, row, net):
    """Metal2 from each of the net's drain stubs past the row's gate side, joined by a
    Metal3 bar there; returns the bar's y and half its height."""
    _, y0, _, y1 = _row_extent(row)
    wide = row.straps and row.rail_width is not None
    half = row.rail_width // 2 if wide else 100
    reach = 500 + half
    bar_y = snap(y1 + reach) if row.kind == "nmos" else snap(y0 - reach, up=False)
    xs = row.drain_columns(net)
    for x in xs:
        _rect(design, "Metal2", x - 100, row.landing_y(), x + 100, bar_y)
        if wide:
            start = row._y(row.geometry.strap_span[1])
            _rect(design, "Metal2", x - WIDE_DRAIN // 2, start, x + WIDE_DRAIN // 2, bar_y + (half if bar_y > start else -half))
            _array(design, tech, "Metal2", "Metal3", x, bar_y, WIDE_DRAIN, 2 * half)
        else:
            _via(design, tech, "Metal2", "Metal3", x, bar_y, f"v2_{net}_{x}")
    _bar(design, net, "Metal3", xs, bar_y, height=2 * half)
    return bar_y, half


def _array(design, tech, bottom, top, x, y, width, height):
    """A via array of width by height nm centred on (x, y)."""
    from .via import ViaArray
    stack = ViaArray(tech, bottom=bottom, top=top, width=width, height=height, pin=False)
    for layer, shape in stack.drawing.rects:
        moved = shape.moved(x, y)
        _rect(design, layer, moved.left, moved.bottom, moved.right, moved.top)
    return stack


def _row_extent(row):
    """(x0, y0, x1, y1) of everything a row draws, after its mirror."""
    shape = row.drawing.bbox()
    return shape.left, shape.bottom, shape.right, shape.top


class RingedDevice(Primitive):
    """One device with a dummy finger at each end, inside its rings."""

    own_source = False

    def __init__(self, tech, kind="nmos", width=1000, fingers=2, length=130, ring_width=None, name=None,
                 gate_pin="track", straps=False, rail_width=None, gate_cuts=1, drain_strap=None):
        super().__init__(tech)
        check_device(tech, kind, width, length, ring_width, name)
        check_straps(tech, straps, rail_width, drain_strap)
        self.straps, self.rail_width, self.drain_strap = straps, rail_width, drain_strap
        if gate_pin not in GATE_PINS:
            raise LayoutError(f"gate_pin must be one of {', '.join(GATE_PINS)}, not {gate_pin!r}")
        check_count("gate_cuts", gate_cuts, 1, "a gate pad needs at least one Via1 cut")
        if gate_cuts > 1 and gate_pin != "left":
            raise LayoutError("only a gate pin at the left end holds more than one cut")
        self.ring_width, self.gate_pin, self.gate_cuts = ring_width, gate_pin, gate_cuts
        self.kind, self.width, self.fingers, self.length = kind, width, fingers, length
        rail = "vss" if kind == "nmos" else "vdd"
        gates, columns = single_device(tech, kind, width, fingers, length, drain="d", gate="g", source=rail)
        kind_name = kind + ("s" if self.own_source else "")
        self.cell = name or (f"{kind_name}_w{width}_nf{fingers}_l{length}" + (f"_r{ring_width}" if ring_width else "")
                             + ("_gl" if gate_pin == "left" else "") + strap_suffix(straps, rail_width, drain_strap)
                             + (f"_gc{gate_cuts}" if gate_cuts > 1 else ""))
        self.row = MosRow(tech, kind, width, length, gates, columns, rail=rail, name=f"{self.cell}_row",
                          straps=straps, rail_width=rail_width, drain_strap=drain_strap)
        self.ports = ("d", "g", "vdd", "vss") if kind == "pmos" else ("d", "g", "vss")

    def draw(self):
        tech, row = self.tech, self.row
        design = new_design(self.cell)
        _place(design, tech, row, 0, 0, "row")
        x0, y0, x1, y1 = _row_extent(row)
        gate_y = row.track_y("g")
        bar_y, half = _drain_bar(design, tech, row, "d")
        gate_xs = row.gate_pad_x("g")
        extra = self.gate_access(design, min(gate_xs), gate_y)
        if extra is None:
            _pin(design, "g", "Metal1", min(gate_xs) - 130, gate_y - 80, max(gate_xs) + 130, gate_y + 80)
        else:
            x0, y0, x1, y1 = min(x0, extra[0]), min(y0, extra[1]), max(x1, extra[2]), max(y1, extra[3])

        inner_y0 = min(y0, bar_y - half) - RING_CLEARANCE
        inner_y1 = max(y1, bar_y + half) + RING_CLEARANCE
        inner = (x0 - RING_CLEARANCE, inner_y0, x1 + RING_CLEARANCE, inner_y1)
        self.rings(design, inner)
        return flatten(design)

    def rings(self, design, inner):
        rings_around(design, self.tech, self.kind, inner, self.ring_width, self.row.rail_span(),
                     rail_x(self.row))

    def row_places(self):
        """(row, device prefix, x, y) of every MOS row in the cell."""
        return [(self.row, "M", 0, 0)]

    def gate_access(self, design, gate_x, gate_y):
        """Bring the gate out another way and return the box drawn, or None for a pin on the track.

        gate_pin="left" runs the track past the end dummy to a Metal2 pad one
        column beyond, so a wire can reach the gate from the side without
        crossing the drains' Metal2. Further cuts run on along the track to the left."""
        if self.gate_pin != "left":
            return None
        x = -self.row.pitch
        _rect(design, "Metal1", x - 145, gate_y - 80, gate_x, gate_y + 80)
        x -= (self.gate_cuts - 1) * (self.tech.via_size("Via1") + self.tech.via_space("Via1")) // 2
        stack = _via(design, self.tech, "Metal1", "Metal2", x, gate_y, "v1_gate", columns=self.gate_cuts,
                     fit_area=["Metal2"])
        pad = [shape for layer, shape in stack.drawing.rects if layer == "Metal2"][0]
        _pin(design, "g", "Metal2", x + pad.left, gate_y + pad.bottom, x + pad.right, gate_y + pad.top)
        return (x + pad.left - 300, gate_y + pad.bottom, x + pad.right, gate_y + pad.top)

    def subckt(self):
        body = "vss" if self.kind == "nmos" else "vdd"
        lines = [f".subckt {self.cell} {' '.join(self.ports)}"]
        lines += self.row.instances("M", body)
        lines.append(f".ends {self.cell}")
        return "\n".join(lines) + "\n"


class Transistor(RingedDevice):
    """One device whose source is a port of its own, for the follower, the
    degenerated stage and the switches.

    The row has no end dummies, because a dummy beside the source would hang
    its gate and diffusion on the source net, which is a signal here (the
    follower's output). The source columns sit on the row's rail, which stays
    clear of the rings and carries the source pin. The body is the ring: vss
    for NMOS, the n-well's vdd for PMOS."""

    own_source = True

    def __init__(self, tech, kind="nmos", width=1000, fingers=2, length=130, ring_width=None, name=None,
                 gate_pin="track", straps=False, rail_width=None, gate_cuts=1, drain_strap=None):
        super().__init__(tech, kind, width, fingers, length, ring_width, name=name, gate_pin=gate_pin,
                         straps=straps, rail_width=rail_width, gate_cuts=gate_cuts, drain_strap=drain_strap)
        gates, columns = single_device(tech, kind, width, fingers, length, drain="d", gate="g", source="s",
                                       dummies=False)
        self.row = MosRow(tech, kind, width, length, gates, columns, rail="s", name=f"{self.cell}_row",
                          straps=straps, rail_width=rail_width, drain_strap=drain_strap)
        self.ports = ("d", "g", "s", "vdd", "vss") if kind == "pmos" else ("d", "g", "s", "vss")

    def rings(self, design, inner):
        rings_around(design, self.tech, self.kind, inner, self.ring_width)
        x0, x1 = self.row.x_span()
        y0, y1 = self.row.rail_span()
        _pin(design, "s", "Metal2" if self.straps else "Metal1", x0, y0, x1, y1)


class ViaTest(RingedDevice):
    """A via stack under test, carrying the gate of a small NMOS up to a pin
    on its top metal.

    signoff's LVS needs a device in every cell, and a stack with a missing
    cut would leave the gate pin open, so this is how a via stack is signed
    off.  Stacks that start above Metal1 sit on helper vias, drawn at the
    same place."""

    def __init__(self, tech, bottom="Metal1", top="Metal2", rows=1, columns=1):
        self.stack = ViaStack(tech, bottom=bottom, top=top, rows=rows, columns=columns, net="g", pin=True)
        super().__init__(tech, "nmos", 1000, 2, 130, name=f"viatest_{short_name(bottom)}_{short_name(top)}_{rows}x{columns}")

    def gate_access(self, design, gate_x, gate_y):
        tech, stack = self.tech, self.stack
        footprint = stack.drawing.bbox()
        x = snap(-self.row.activ_extension - 600 - footprint.right, up=False)
        x -= x % 10
        _rect(design, "Metal1", x - 145, gate_y - 80, gate_x, gate_y + 80)
        if stack.bottom != "Metal1":
            # helper pads between Metal2 and the stack's bottom stand alone, so they meet the area rule
            helpers = [metal for metal in METALS[1:METALS.index(stack.bottom)]]
            _via(design, tech, "Metal1", stack.bottom, x, gate_y, "helper", fit_area=helpers)
        instance = stack.instance(name="stack")
        instance.xy = np.array([x, gate_y])
        design.append(instance)
        layer, shape = stack.drawing.pins["g"]
        _pin(design, "g", layer, shape.left + x, shape.bottom + gate_y, shape.right + x, shape.top + gate_y)
        return (x + footprint.left, gate_y + footprint.bottom, x + footprint.right, gate_y + footprint.top)


class ViaArrayTest(ViaTest):
    """A via array under test, carrying the gate of a small NMOS up to a pin on its top
    metal, signed off as ViaTest signs off a via stack."""

    def __init__(self, tech, bottom="Metal1", top="Metal2", width=1000, height=1000, cuts=None, current=None):
        from .via import ViaArray
        self.stack = ViaArray(tech, bottom=bottom, top=top, width=width, height=height, cuts=cuts, current=current,
                              net="g", pin=True)
        name = self.stack.cell.replace("viaarray_", "viaarraytest_", 1).replace("_net_g", "")
        RingedDevice.__init__(self, tech, "nmos", 1000, 2, 130, name=name)


def check_device(tech, kind, width, length, ring_width, name):
    """Checks of a device in its rings. single_device checks the finger count."""
    check_kind(kind)
    check_finger(tech, width)
    check_length(tech, length)
    check_ring_width(tech, ring_width)
    check_name("name", name, optional=True)


def rings_around(design, tech, kind, inner, ring_width, rail_span=None, straps=False):
    """The rings of a row inside `inner`, with the row's rail run into the inner ring's sides.

    An NMOS row gets a substrate ring. A PMOS row gets an n-well ring on vdd,
    and a substrate ring around that, so the cell ties the substrate too.
    Without a rail span the rail stays clear of the rings. For a strapped row,
    `straps` is the x span of its Metal2 rail, which is the pin of its net,
    because its current leaves there and not through the ring."""
    rail_net = "vss" if kind == "nmos" else "vdd"
    rail_pin = None
    if rail_span:
        _rect(design, "Metal1", inner[0] - 10, rail_span[0], inner[2] + 10, rail_span[1])
        if straps:
            rail_pin = (straps[0], rail_span[0], straps[1], rail_span[1])
    if kind == "nmos":
        ring = Ring(tech, "substrate", inner, width=ring_width, net="vss")
        _place(design, tech, ring, 0, 0, "ring")
        _pin(design, "vss", "Metal2" if rail_pin else "Metal1", *(rail_pin or _bottom_side(ring)))
        return ring
    well = Ring(tech, "nwell", inner, width=ring_width, net="vdd")
    _place(design, tech, well, 0, 0, "well")
    extent = well.extent()
    outer = (extent.left - WELL_CLEARANCE, extent.bottom - WELL_CLEARANCE,
             extent.right + WELL_CLEARANCE, extent.top + WELL_CLEARANCE)
    ring = Ring(tech, "substrate", outer, width=ring_width, net="vss")
    _place(design, tech, ring, 0, 0, "ring")
    _pin(design, rail_net, "Metal2" if rail_pin else "Metal1", *(rail_pin or _bottom_side(well)))
    _pin(design, "vss", "Metal1", *_bottom_side(ring))
    return ring


def rail_x(row, dx=0):
    """x span of a strapped row's Metal2 rail, or None for a row without straps."""
    if not row.straps:
        return None
    shape = row.drawing.pins[row.rail][1]
    return shape.left + dx, shape.right + dx


def strap_suffix(straps, rail_width, drain_strap=None):
    """The part of a cell's name that strapped columns, a rail width and short drain straps add."""
    return (("_st" if straps else "") + (f"_rw{rail_width}" if rail_width is not None else "")
            + (f"_ds{drain_strap}" if drain_strap is not None else ""))


def _bottom_side(ring):
    outer = ring.outer
    return outer.left, outer.bottom, outer.right, outer.bottom + ring.width


def _alternate(units_a, units_b):
    """Spread the units of the smaller inverter evenly among the larger one's."""
    total = units_a + units_b
    pattern, placed_a = [], 0
    for index in range(total):
        if (index + 1) * units_a / total >= placed_a + 0.5 and placed_a < units_a:
            pattern.append("A")
            placed_a += 1
        else:
            pattern.append("B")
    return "".join(pattern)


def default_pattern(units_a, units_b):
    """Interleave the units of A and B, mirrored about the middle when both counts are even,
    so that both inverters share one centroid."""
    if units_a % 2 == 0 and units_b % 2 == 0:
        half = _alternate(units_a // 2, units_b // 2)
        return half + half[::-1]
    return _alternate(units_a, units_b)


def check_pattern(pattern, fingers_a, fingers_b):
    for label, fingers in (("fingers_a", fingers_a), ("fingers_b", fingers_b)):
        if not isinstance(fingers, int) or isinstance(fingers, bool):
            raise LayoutError(f"{label} must be a whole number, not {fingers!r}")
        if fingers < 2 or fingers % 2:
            raise LayoutError(f"{label} {fingers} must be even and at least 2, "
                              "because fingers are interleaved in units of two around one drain column")
    if pattern is None:
        return default_pattern(fingers_a // 2, fingers_b // 2)
    if not isinstance(pattern, str):
        raise LayoutError(f"pattern must be a string of the letters A and B, not {pattern!r}")
    if set(pattern) - {"A", "B"}:
        raise LayoutError(f"pattern '{pattern}' may hold only the letters A and B")
    if pattern.count("A") * 2 != fingers_a or pattern.count("B") * 2 != fingers_b:
        raise LayoutError(f"pattern '{pattern}' gives A {pattern.count('A') * 2} and B {pattern.count('B') * 2} fingers, "
                          f"not {fingers_a} and {fingers_b}")
    return pattern


class InverterPair(Primitive):
    """Inverters A and B, NMOS below and PMOS above, interleaved by `pattern`.

    gates="common" joins each inverter's NMOS and PMOS gates (ports a, b);
    gates="split" leaves them apart (ports an, ap, bn, bp)."""

    def __init__(self, tech, fingers_a=2, fingers_b=2, width_n=1000, width_p=2000, length=130,
                 pattern=None, gates="common", name=None, straps=False, rail_width=None):
        super().__init__(tech)
        check_straps(tech, straps, rail_width)
        self.straps, self.rail_width = straps, rail_width
        if gates not in ("common", "split"):
            raise LayoutError(f"gates must be 'common' or 'split', not '{gates}'")
        self.pattern = check_pattern(pattern, fingers_a, fingers_b)
        check_finger(tech, width_n, "width_n")
        check_finger(tech, width_p, "width_p")
        check_length(tech, length)
        check_name("name", name, optional=True)
        self.fingers_a, self.fingers_b = fingers_a, fingers_b
        self.width_n, self.width_p, self.length, self.gates_mode = width_n, width_p, length, gates
        # defaults stay out of the name, so the front-end's cells keep theirs
        drawn = f"invpair_a{fingers_a}_b{fingers_b}_n{width_n}_p{width_p}"
        if length != 130:
            drawn += f"_l{length}"
        if self.pattern != check_pattern(None, fingers_a, fingers_b):
            drawn += f"_{self.pattern.lower()}"
        self.cell = name or f"{drawn}_{gates}" + strap_suffix(straps, rail_width)
        if gates == "common":
            self.gate_nets = {"nmos": {"A": "a", "B": "b"}, "pmos": {"A": "a", "B": "b"}}
            self.ports = ("a", "b", "ya", "yb", "vdd", "vss")
        else:
            self.gate_nets = {"nmos": {"A": "an", "B": "bn"}, "pmos": {"A": "ap", "B": "bp"}}
            self.ports = ("an", "ap", "bn", "bp", "ya", "yb", "vdd", "vss")
        self.rows = {kind: self._row(kind) for kind in ("nmos", "pmos")}

    def _row(self, kind):
        rail = "vss" if kind == "nmos" else "vdd"
        nets = self.gate_nets[kind]
        gates, columns = [None], [rail, rail]
        for letter in self.pattern:
            gates += [nets[letter], nets[letter]]
            columns += ["y" + letter.lower(), rail]
        gates.append(None)
        columns.append(rail)
        width = self.width_n if kind == "nmos" else self.width_p
        return MosRow(self.tech, kind, width, self.length, gates, columns, rail=rail, name=f"{self.cell}_row_{kind}",
                      straps=self.straps, rail_width=self.rail_width)

    def draw(self):
        tech = self.tech
        nrow, prow = self.rows["nmos"], self.rows["pmos"]
        design = new_design(self.cell)
        pitch = nrow.pitch

        # NMOS row at the origin; output bars on Metal3 above its gate tracks
        _place(design, tech, nrow, 0, 0, "nrow")
        nx0, ny0, nx1, ny1 = _row_extent(nrow)
        m3_pitch = routing_pitch(tech, "Metal3", self.length)
        first = -(-(ny1 + 400) // m3_pitch) * m3_pitch
        bars = {"ya": first, "yb": first + m3_pitch}

        # PMOS row above, inside its n-well ring
        px0, py0, px1, py1 = _row_extent(prow)
        well_bottom = bars["yb"] + 400 + 400
        ring_width = 300
        inner_y0 = well_bottom + 240 + ring_width
        prow_y = inner_y0 + RING_CLEARANCE - py0
        _place(design, tech, prow, 0, prow_y, "prow")
        self.places = [(nrow, "MN", 0, 0), (prow, "MP", 0, prow_y)]

        # gate straps on Metal2 at the left end, one column apart, with Via1 on adjacent tracks
        strap_x = {"A": -pitch, "B": -2 * pitch}
        gate_pads = {}
        for kind, row, y_offset in (("nmos", nrow, 0), ("pmos", prow, prow_y)):
            for letter, net in self.gate_nets[kind].items():
                y = row.track_y(net) + y_offset
                x = strap_x[letter]
                xs = row.gate_pad_x(net)
                _rect(design, "Metal1", x - 145, y - 80, max(xs), y + 80)
                # a split gate's Metal2 landing stands alone, so it meets the area rule itself
                _via(design, tech, "Metal1", "Metal2", x, y, f"v1g_{kind}_{letter}",
                     fit_area=["Metal2"] if self.gates_mode == "split" else False)
                gate_pads[(kind, letter)] = (x, y)
        for letter in ("A", "B"):
            (x, yn), (_, yp) = gate_pads[("nmos", letter)], gate_pads[("pmos", letter)]
            if self.gates_mode == "common":
                _rect(design, "Metal2", x - 100, yn - 150, x + 100, yp + 150)
                _pin(design, self.gate_nets["nmos"][letter], "Metal2", x - 100, yn, x + 100, yn + 300)
            else:
                for kind, y in (("nmos", yn), ("pmos", yp)):
                    _pin(design, self.gate_nets[kind][letter], "Metal1", x - 145, y - 80, x + 145, y + 80)

        # drains: Metal2 from the NMOS stub to the PMOS stub, joined by wires on the Metal2-Metal3 grid
        # on the row's own gate pitch, so every drain column has a track
        grid = routing_grid(tech, "Metal2", "Metal3", self.length)
        for net, bar_y in bars.items():
            xs = nrow.drain_columns(net)
            columns = [x // grid.vgrid.range[1] for x in xs]
            track = bar_y // grid.hgrid.range[1]
            for x, column in zip(xs, columns):
                _rect(design, "Metal2", x - 100, nrow.via_y(), x + 100, prow.via_y() + prow_y)
                via = grid.via(mn=[column, track])
                via.name = f"v2_{net}_{column}"
                design.append(via)
            # one column past each end keeps a lone bar over the Metal3 area rule
            wire = grid.route(mn=[[min(columns) - 1, track], [max(columns) + 1, track]])
            wire.name = f"bar_{net}"
            design.append(wire)
            pitch_x = grid.vgrid.range[1]
            _pin(design, net, "Metal3", (min(columns) - 1) * pitch_x, bar_y - 100, (max(columns) + 1) * pitch_x, bar_y + 100)

        left = min(nx0, px0, strap_x["B"] - 300) - RING_CLEARANCE
        self.well, self.ring = _two_row_rings(design, tech, nrow, prow, prow_y, (left, inner_y0, max(nx1, px1) + RING_CLEARANCE,
                                                                            prow_y + py1 + RING_CLEARANCE), ring_width)
        return flatten(design)

    def subckt(self):
        return _two_row_subckt(self)

    def row_places(self):
        return _row_places(self)

    def widths_um(self):
        """Drawn NMOS and PMOS width of each inverter, in um."""
        return {letter: (self.pattern.count(letter) * 2 * self.width_n / 1000, self.pattern.count(letter) * 2 * self.width_p / 1000)
                for letter in "AB"}


class Inverter(Primitive):
    """One inverter with its own NMOS and PMOS fingers and split gates, for the
    front-end's input stage, whose PMOS gate is AC-coupled.

    The rows are centred on each other. The drains join on Metal2 alone, a
    comb from every drain stub to a bar between the rows, so the output
    stays on Metal1 and Metal2. Both gates leave at the left end on Metal2
    pads. The NMOS row sits in the substrate ring, the PMOS row in an n-well
    ring within it."""

    ports = ("gn", "gp", "y", "vdd", "vss")

    def __init__(self, tech, width_n=1000, fingers_n=2, width_p=2000, fingers_p=2, length=130, name=None,
                 straps=False, rail_width=None, gate_cuts=1, drain_strap=None):
        super().__init__(tech)
        check_straps(tech, straps, rail_width, drain_strap)
        self.straps, self.rail_width, self.drain_strap = straps, rail_width, drain_strap
        check_finger(tech, width_n, "width_n")
        check_finger(tech, width_p, "width_p")
        check_length(tech, length)
        check_name("name", name, optional=True)
        check_count("gate_cuts", gate_cuts, 1, "a gate pad needs at least one Via1 cut")
        self.width_n, self.width_p, self.length = width_n, width_p, length
        self.fingers_n, self.fingers_p = fingers_n, fingers_p
        self.gate_cuts = gate_cuts
        self.cell = name or (f"inv_n{width_n}x{fingers_n}_p{width_p}x{fingers_p}" + (f"_l{length}" if length != 130 else "")
                             + strap_suffix(straps, rail_width, drain_strap) + (f"_gc{gate_cuts}" if gate_cuts > 1 else ""))
        self.rows = {}
        for kind, width, fingers, gate, rail in (("nmos", width_n, fingers_n, "gn", "vss"),
                                                 ("pmos", width_p, fingers_p, "gp", "vdd")):
            gates, columns = single_device(tech, kind, width, fingers, length, drain="y", gate=gate, source=rail)
            self.rows[kind] = MosRow(tech, kind, width, length, gates, columns, rail=rail, name=f"{self.cell}_row_{kind}",
                                     straps=straps, rail_width=rail_width, drain_strap=drain_strap)

    def draw(self):
        tech = self.tech
        nrow, prow = self.rows["nmos"], self.rows["pmos"]
        design = new_design(self.cell)
        pitch = nrow.pitch
        _place(design, tech, nrow, 0, 0, "nrow")
        nx0, ny0, nx1, ny1 = _row_extent(nrow)

        # the output bar on Metal2 above the NMOS gate track, then the n-well ring's bottom;
        # strapped rows carry the stage's current on a wider comb and bar
        wide = self.straps
        half = 300 if wide else 100
        bar_y = snap(ny1 + 300 + half)
        well_bottom = bar_y + half + 400
        ring_width = 300
        inner_y0 = well_bottom + 240 + ring_width
        px0, py0, px1, py1 = _row_extent(prow)
        prow_y = snap(inner_y0 + RING_CLEARANCE - py0)
        offset = (self.fingers_n - self.fingers_p) // 2 * pitch
        _place(design, tech, prow, offset, prow_y, "prow")
        self.places = [(nrow, "MN", 0, 0), (prow, "MP", offset, prow_y)]
        px0, px1 = px0 + offset, px1 + offset

        # drain comb
        columns = [(x, nrow.landing_y()) for x in nrow.drain_columns("y")]
        columns += [(x + offset, prow.landing_y() + prow_y) for x in prow.drain_columns("y")]
        # the wide wire reaches into each column for less than the 1 um run of Mn.e, where
        # the column's Metal2 alone carries its whole current
        ends = {"nmos": nrow._y(_reach(nrow.geometry)) if wide else None,
                "pmos": prow._y(_reach(prow.geometry)) + prow_y if wide else None}
        for (x, y), kind in zip(columns, ["nmos"] * len(nrow.drain_columns("y")) + ["pmos"] * len(prow.drain_columns("y"))):
            _rect(design, "Metal2", x - 100, y, x + 100, bar_y)
            if wide:
                _rect(design, "Metal2", x - WIDE_DRAIN // 2, ends[kind], x + WIDE_DRAIN // 2, bar_y)
        xs = [x for x, _ in columns]
        grow = WIDE_DRAIN // 2 if wide else 100
        _rect(design, "Metal2", min(xs) - grow, bar_y - half, max(xs) + grow, bar_y + half)
        _pin(design, "y", "Metal2", min(xs) - grow, bar_y - half, max(xs) + grow, bar_y + half)

        # gates out at the left end, one column past the end dummy; further cuts run on
        # along the track to the left, so the pad grows only away from the rows
        strap_x = -pitch if offset >= 0 else offset - pitch
        cut_pitch = tech.via_size("Via1") + tech.via_space("Via1")
        pad_x = strap_x - (self.gate_cuts - 1) * cut_pitch // 2
        for row, net, dx, dy in ((nrow, "gn", 0, 0), (prow, "gp", offset, prow_y)):
            y = row.track_y(net) + dy
            gate_xs = [x + dx for x in row.gate_pad_x(net)]
            _rect(design, "Metal1", strap_x - 145, y - 80, max(gate_xs), y + 80)
            stack = _via(design, tech, "Metal1", "Metal2", pad_x, y, f"v1_{net}", columns=self.gate_cuts,
                         fit_area=["Metal2"])
            pad = [shape for layer, shape in stack.drawing.rects if layer == "Metal2"][0]
            _pin(design, net, "Metal2", pad_x + pad.left, y + pad.bottom, pad_x + pad.right, y + pad.top)

        left = min(nx0, px0, strap_x - 300 - (self.gate_cuts - 1) * cut_pitch) - RING_CLEARANCE
        self.well, self.ring = _two_row_rings(design, tech, nrow, prow, prow_y, (left, inner_y0, max(nx1, px1) + RING_CLEARANCE,
                                                                            prow_y + py1 + RING_CLEARANCE), ring_width,
                                              offset)
        return flatten(design)

    def subckt(self):
        return _two_row_subckt(self)

    def row_places(self):
        return _row_places(self)


def _row_places(cell):
    cell.drawing
    return cell.places


def _two_row_rings(design, tech, nrow, prow, prow_y, inner, ring_width, prow_dx=0):
    """An n-well ring with the inner box `inner` around the PMOS row, and a substrate ring
    around it and the NMOS row below; each row's rail runs into its ring's sides."""
    well = Ring(tech, "nwell", inner, width=ring_width, net="vdd")
    _place(design, tech, well, 0, 0, "well")
    rail_y0, rail_y1 = prow.rail_span()
    _rect(design, "Metal1", inner[0] - 10, rail_y0 + prow_y, inner[2] + 10, rail_y1 + prow_y)
    if prow.straps:
        # a strapped rail carries the current, so it is the pin
        x0, x1 = rail_x(prow, prow_dx)
        _pin(design, "vdd", "Metal2", x0, rail_y0 + prow_y, x1, rail_y1 + prow_y)
    else:
        _pin(design, "vdd", "Metal1", *_top_side(well))

    extent = well.extent()
    _, ny0, _, _ = _row_extent(nrow)
    outer = (extent.left - WELL_CLEARANCE, ny0 - RING_CLEARANCE, extent.right + WELL_CLEARANCE, extent.top + WELL_CLEARANCE)
    ring = Ring(tech, "substrate", outer, width=ring_width, net="vss")
    _place(design, tech, ring, 0, 0, "ring")
    rail_y0, rail_y1 = nrow.rail_span()
    _rect(design, "Metal1", outer[0] - 10, rail_y0, outer[2] + 10, rail_y1)
    if nrow.straps:
        x0, x1 = rail_x(nrow)
        _pin(design, "vss", "Metal2", x0, rail_y0, x1, rail_y1)
    else:
        _pin(design, "vss", "Metal1", *_bottom_side(ring))
    return well, ring


def _two_row_subckt(cell):
    lines = [f".subckt {cell.cell} {' '.join(cell.ports)}"]
    lines += cell.rows["nmos"].instances("MN", "vss")
    lines += cell.rows["pmos"].instances("MP", "vdd")
    lines.append(f".ends {cell.cell}")
    return "\n".join(lines) + "\n"


def _top_side(ring):
    outer = ring.outer
    return outer.left, outer.top - ring.width, outer.right, outer.top


__all__ = ["RingedDevice", "Transistor", "ViaTest", "ViaArrayTest", "InverterPair", "Inverter", "default_pattern", "check_pattern", "um"]
