"""Placement of primitives in tiers and channel routing between them.

Instances sit in tiers with a channel below and above every tier, except
that a block may leave out the channel below its bottom tier and send every
pin of that tier upward. Each pin leaves its instance straight up or down on
Metal2 into the nearer channel, at the first position whose path and vias
keep clear of the instance's other shapes and of everything routed so far.
In a channel each net gets a Metal3 track on the Metal2-Metal3 routing grid,
packed left to right, and a net that reaches more than one channel joins its
tracks with a Metal4 riser. Supply tracks are wide and end under the supply
spines at the block's right edge. A block draws its critical nets on fixed
paths first, and those shapes are obstacles like any other.
"""

from dataclasses import dataclass

from ..layout import Drawing, LayoutError, box
from ..primitives.via import ViaArray, ViaStack
from ..tech import METALS, VIAS, routing_grid, snap

GAP = 1000               # between neighbours in a tier
CHANNEL_MARGIN = 1300    # from a tier to the nearest track
STACK_MARGIN = 3300      # the same beside a tier whose MIM plates leave on TopMetal1 stacks
SIGNAL_WIDTH = 200
SUPPLY_WIDTH = 1000
TRACK_SPACE = 210        # between signal tracks, Mn.b
SUPPLY_SPACE = 300       # beside a wide supply track, over Mn.e
SPAN_SPACE = 1200        # between two nets sharing a track row
WIRE_SPACE = 250         # new metal to any other net, over Mn.b and M1.b
# a new shape's clearance by layer: V1.b, Vn.b, TV1.b, M1.b, Mn.b, TM1.b
SPACES = {"Via1": 220, "Via2": 220, "Via3": 220, "Via4": 220, "TopVia1": 420,
          "Metal1": 180, "Metal2": 210, "Metal3": 210, "Metal4": 210, "Metal5": 210, "TopMetal1": 1640}
EXIT_SPACE = 510         # between exits into one channel: Via2 pads 290 nm along a track, Mn.b apart
RISER_WIDTH = 300
STRAP_SPACE = 1000
TOP_WIDTH = 1640         # TopMetal1 stubs at TM1.a
SUPPLIES = ("vss", "vdd")


class FloorError(LayoutError):
    pass


@dataclass
class Placed:
    name: str
    cell: object
    nets: dict
    tier: int
    mirror: bool = False
    x: int = 0
    y: int = 0
    drawing: Drawing = None

    def bbox(self):
        return self.drawing.bbox()

    def pin(self, port):
        return self.drawing.pins[port]

    def moved_bbox(self):
        """Bounding box of the cell after its mirror, before its move."""
        shape = self.cell.drawing.bbox()
        if self.mirror:
            return box(shape.left, -shape.top, shape.right, -shape.bottom)
        return shape


@dataclass
class Exit:
    net: str
    x: int
    y: int          # where its Metal2 starts
    edge: int       # the instance's edge it leaves by
    up: bool
    channel: int
    supply: bool = False


class Floor:
    def __init__(self, tech):
        self.tech = tech
        self.drawing = Drawing()
        self.placed = []
        self.exits = []
        self.shapes = {}          # layer -> [(box, net)], net None for an instance's inner shapes
        self.forbidden = []       # x ranges that no riser may cross
        self.tracks = {}          # (channel, net) -> (y, width, x0, x1)
        self.channels = {}        # channel -> (bottom, top)
        self.zones = {}           # channel -> (bottom, top) of its tracks
        self.drawn = []           # (layer, box, net) of every shape the block drew itself
        self.quiet = set()        # bias nets whose tracks keep a row away from every other signal

    # drawing and bookkeeping

    def add(self, layer, x0, y0, x1, y1, net):
        shape = self.drawing.rect(layer, x0, y0, x1, y1)
        self.shapes.setdefault(layer, []).append((shape, net))
        self.drawn.append((layer, shape, net))
        return shape

    def via(self, bottom, top, x, y, net, rows=1, columns=1, fit=False):
        stack = ViaStack(self.tech, bottom=bottom, top=top, rows=rows, columns=columns, pin=False, fit_area=fit)
        return self._take(stack, x, y, net)

    def array(self, bottom, top, shape, net, cuts=None):
        """A via array filling `shape` from `bottom` up to `top`, every metal over the whole box."""
        width, height = shape.width() - shape.width() % 10, shape.height() - shape.height() % 10
        stack = ViaArray(self.tech, bottom=bottom, top=top, width=width, height=height, cuts=cuts, pin=False)
        return self._take(stack, shape.left + width // 2, shape.bottom + height // 2, net)

    def _take(self, stack, x, y, net):
        """Draw a via primitive centred on (x, y) as the block's own shapes of `net`."""
        for layer, shape in stack.drawing.rects:
            moved = shape.moved(x, y)
            self.drawing.rects.append((layer, moved))
            self.shapes.setdefault(layer, []).append((moved, net))
            self.drawn.append((layer, moved, net))
        return stack

    def margins(self, items, tiers, skip=()):
        """(bottom, top) margin of every channel: wide on the side that a MIM plate leaves
        by on a TopMetal1 stack, less the room that its tier leaves beyond the plate's bank."""
        items = list(items)
        margins = [[CHANNEL_MARGIN, CHANNEL_MARGIN] for _ in range(tiers + 1)]
        tops = {item.tier: max(other.bbox().top for other in items if other.tier == item.tier) for item in items}
        bottoms = {item.tier: min(other.bbox().bottom for other in items if other.tier == item.tier) for item in items}
        for item in items:
            for port, (layer, pin) in item.drawing.pins.items():
                if layer == "TopMetal1" and (item.name, port) not in skip:
                    if pin.center().y > item.bbox().center().y:
                        room = tops[item.tier] - item.bbox().top
                        margins[item.tier + 1][0] = max(margins[item.tier + 1][0], STACK_MARGIN - room)
                    else:
                        room = item.bbox().bottom - bottoms[item.tier]
                        margins[item.tier][1] = max(margins[item.tier][1], STACK_MARGIN - room)
        return margins

    def pin(self, net, layer, shape):
        self.drawing.pin(net, layer, shape)

    def place(self, item):
        """Copy an instance in at its place; its shapes become obstacles and its pins keep their nets."""
        mirrored = Drawing()
        mirrored.extend(item.cell.drawing, 0, 0, mirror_y=item.mirror, prefix="")
        moved = Drawing()
        moved.extend(mirrored, item.x, item.y, prefix="")
        item.drawing = moved
        for layer, shape in moved.rects:
            self.drawing.rects.append((layer, shape))
            self.shapes.setdefault(layer, []).append((shape, None))
        for layer, polygon in moved.polygons:
            self.drawing.polygons.append((layer, polygon))
            if layer == "Metal1":
                # a ring: its four sides, so its hole stays free
                for part in _sides(polygon):
                    self.shapes.setdefault(layer, []).append((part, None))
        for port, (layer, shape) in moved.pins.items():
            self.shapes.setdefault(layer, []).append((shape, item.nets[port]))
        self.placed.append(item)

    def clear(self, layer, shape, net, space=WIRE_SPACE, own=None, start=None):
        """Every shape within `space` of `shape` merges with it, through shapes of its net.
        Inner shapes of the instance box `own` count as on the net where they join the pin
        `start` (its box and layer). A cut may only coincide with another."""
        grown = shape.enlarged(space, space)
        near = [(other, other_net) for other, other_net in self.shapes.get(layer, []) if grown.overlaps(other)]
        if layer.startswith(("Via", "TopVia")):
            return all(other == shape for other, _ in near)
        if not near:
            return True
        joined = self._joined(layer, own, start) if own is not None and start is not None else []
        # shapes of the net near this one, merged with it through each other
        region = grown.enlarged(3000, 3000)
        ours = [other for other, other_net in self.shapes.get(layer, [])
                if region.overlaps(other) and (other_net == net or any(other == part for part in joined))]
        cluster, grew = [shape], True
        while grew:
            grew = False
            for other in ours:
                if not any(other == part for part in cluster) and \
                        any(other.overlaps(part) or other.touches(part) for part in cluster):
                    cluster.append(other)
                    grew = True
        return all(any(other == part for part in cluster) for other, _ in near)

    def _joined(self, layer, own, start):
        """Inner shapes of one instance on one layer that join its pin: those on the pin, or on
        a cut that lands on the pin from this layer, and all that touch them."""
        pin, pin_layer = start
        inner = [other for other, other_net in self.shapes.get(layer, [])
                 if other_net is None and own.contains(other.center())]
        if layer == pin_layer:
            joined = [other for other in inner if other.overlaps(pin)]
        else:
            low, high = sorted((layer, pin_layer), key=METALS.index)
            if METALS.index(high) - METALS.index(low) != 1:
                return []
            cuts = [cut for cut, cut_net in self.shapes.get(VIAS[low], [])
                    if cut_net is None and cut.overlaps(pin)]
            joined = [other for other in inner if any(other.overlaps(cut) for cut in cuts)]
        grown = True
        while grown:
            grown = False
            for other in inner:
                if other not in joined and any(other.overlaps(part) or other.touches(part) for part in joined):
                    joined.append(other)
                    grown = True
        return joined

    def bridge(self, left, right):
        """Metal1 between the substrate rings of two neighbours in a tier, where their sides face
        and nothing else crosses the gap; None where there is no such place."""
        a, b = left.pin("vss")[1], right.pin("vss")[1]
        la, lb = left.bbox(), right.bbox()
        y0, y1 = max(la.bottom, lb.bottom) + 600, min(la.top, lb.top) - 600
        if y1 - y0 < 1000:
            return None
        for y in range(y0, y1 - 999, 100):
            shape = box(a.right - 150, y, b.left + 150, y + 1000)
            gap = box(a.right, y, b.left, y + 1000)
            middle = box(a.right + WIRE_SPACE + 10, y, b.left - WIRE_SPACE - 10, y + 1000)
            if self.clear("Metal1", middle, "vss") and all(
                    self.clear(layer, gap, "vss", 0) for layer in ("Metal2", "Metal3", "TopMetal1")):
                self.add("Metal1", *_corners(shape), "vss")
                return shape
        return None

    # pins out to the channels

    def exit(self, item, port, up=None, optional=False):
        """Leave `item` by its pin `port` on Metal2, straight toward the nearer edge, else
        toward the other one, or toward the given side only."""
        layer, pin = item.pin(port)
        if up is None:
            preferred = pin.center().y > item.bbox().center().y
            sides = (preferred, not preferred)
        else:
            sides = (up,)
        for side in sides:
            found = self._exit(item, port, side)
            if found is not None:
                return found
        if optional:
            return None
        raise FloorError(f"no clear way out of {item.name} for its pin {port} ({item.nets[port]})")

    def _exit(self, item, port, up):
        net = item.nets[port]
        layer, pin = item.pin(port)
        outline = item.bbox()
        edge = outline.top if up else outline.bottom
        channel = item.tier + 1 if up else item.tier
        middle = pin.center().x
        if layer == "TopMetal1":
            low, high = pin.left + TOP_WIDTH // 2 + 300, pin.right - TOP_WIDTH // 2 - 300
        elif layer in ("Metal1", "Metal3"):
            # a pin on Metal1 or Metal3 may run on along itself to a clear place
            reach = 1500 if layer == "Metal1" else 4000
            low, high = pin.left - reach, pin.right + reach
        else:
            low, high = pin.left + 150, pin.right - 150
        candidates = range(low, high + 1, 85) if high >= low else [middle]
        for x in sorted(candidates, key=lambda x: abs(x - middle)):
            x = snap(x, up=False)
            plan = self._plan(item, net, layer, pin, x, up, edge)
            if plan is not None and all(abs(x - other.x) >= EXIT_SPACE for other in self.exits
                                        if other.channel == channel):
                for name, shape in plan:
                    self.drawing.rects.append((name, shape))
                    self.shapes.setdefault(name, []).append((shape, net))
                    self.drawn.append((name, shape, net))
                start = edge + (1 if up else -1) * (TOP_WIDTH if layer == "TopMetal1" else 0)
                found = Exit(net, x, start, edge, up, channel, net in SUPPLIES)
                self.exits.append(found)
                return found
        return None

    def supply_cuts(self, item, port):
        """Cuts at every via level of the rail strap that joins the supply pin `port` of
        `item` to the mesh: None for as many as the rail holds."""
        return None

    def _plan(self, item, net, layer, pin, x, up, edge):
        """Shapes of an exit at x, or None where one would come too close to another net."""
        own = item.bbox()
        shapes = []
        if layer == "TopMetal1":
            # a stub off the plate past the edge, and a stack down to Metal2 beyond it
            far = edge + (1 if up else -1) * 2 * TOP_WIDTH
            middle = edge + (1 if up else -1) * TOP_WIDTH
            shapes.append(("TopMetal1", box(x - TOP_WIDTH // 2, pin.top if up else pin.bottom, x + TOP_WIDTH // 2, far)))
            shapes += self._stack("Metal2", "TopMetal1", x, middle)
            start_y = middle
        else:
            y = pin.center().y
            if layer != "Metal2":
                low, high = sorted((layer, "Metal2"), key=METALS.index)
                shapes += self._stack(low, high, x, y)
            if layer in ("Metal1", "Metal3") and not pin.left + 145 <= x <= pin.right - 145:
                shapes.append((layer, box(min(x - 145, pin.left), pin.bottom, max(x + 145, pin.right), pin.top)))
            start_y = y
        shapes.append(("Metal2", box(x - 100, min(start_y, edge), x + 100, max(start_y, edge))))
        # the rest of the way is drawn with the tracks, but it must be clear now
        low, high = self.zones[item.tier + 1 if up else item.tier]
        far = high if up else low
        reach = box(x - 100, min(edge, far), x + 100, max(edge, far))
        start = (pin, layer)
        for name, shape in shapes + [("Metal2", reach)]:
            if not self.clear(name, shape, net, SPACES.get(name, WIRE_SPACE), own, start):
                return None
        return shapes

    def _stack(self, bottom, top, x, y):
        fit = [metal for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]]
        stack = ViaStack(self.tech, bottom=bottom, top=top, pin=False, fit_area=fit)
        return [(name, shape.moved(x, y)) for name, shape in stack.drawing.rects]

    # channels

    def risers(self, channels):
        """A Metal4 riser for each signal net that reaches more than one channel, at the
        clear x nearest the middle of its exits. Returns {net: x}."""
        reach = {}
        for found in self.exits:
            if not found.supply:
                reach.setdefault(found.net, []).append(found)
        chosen = {}
        for net, found in sorted(reach.items()):
            if len({f.channel for f in found}) < 2:
                continue
            xs = [f.x for f in found]
            middle = (min(xs) + max(xs)) // 2
            y0, y1 = channels[min(f.channel for f in found)][0], channels[max(f.channel for f in found)][1]
            width = channels["width"]
            for x in sorted(range(0, width, 85), key=lambda x: abs(x - middle)):
                x = snap(x, up=False)
                if any(lo - 600 <= x <= hi + 600 for lo, hi in self.forbidden):
                    continue
                if any(abs(x - other) < 1000 for other in chosen.values()):
                    continue
                if any(abs(x - f.x) < EXIT_SPACE for f in self.exits):
                    continue
                if self.clear("Metal4", box(x - RISER_WIDTH // 2, y0, x + RISER_WIDTH // 2, y1), net, 400):
                    chosen[net] = x
                    break
            else:
                raise FloorError(f"no clear riser for {net}")
        return chosen

    def pack(self, channel, risers, track_end):
        """Track rows of one channel, bottom up: vss, the quiet nets, the other signals, vdd,
        each group packed left to right. An empty row lies between the two groups, so that
        no switching net runs beside a bias net. Returns [(offset of the row's centre, width,
        [(net, x0, x1)])] and the rows' height."""
        spans = {}
        for found in self.exits:
            if found.channel == channel:
                x0, x1 = spans.get(found.net, (found.x, found.x))
                spans[found.net] = (min(x0, found.x), max(x1, found.x))
        for net, x in risers.items():
            if net in spans:
                spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
        groups = []
        for quiet in (True, False):
            rows = []
            signals = sorted((span[0], span[1], net) for net, span in spans.items()
                             if net not in SUPPLIES and (net in self.quiet) == quiet)
            for x0, x1, net in signals:
                for row in rows:
                    if row[-1][2] + SPAN_SPACE < x0:
                        row.append((net, x0, x1))
                        break
                else:
                    rows.append([(net, x0, x1)])
            groups.append(rows)
        layout = []
        if "vss" in spans:
            layout.append((SUPPLY_WIDTH, [("vss", spans["vss"][0], track_end["vss"])]))
        layout += [(SIGNAL_WIDTH, row) for row in groups[0]]
        if groups[0] and groups[1]:
            layout.append((SIGNAL_WIDTH, []))
        layout += [(SIGNAL_WIDTH, row) for row in groups[1]]
        if "vdd" in spans:
            layout.append((SUPPLY_WIDTH, [("vdd", spans["vdd"][0], track_end["vdd"])]))
        pitch = int(routing_grid(self.tech, "Metal2", "Metal3").hgrid.range[1])
        placed, y, previous = [], 0, None
        for width, members in layout:
            if previous is not None:
                y += SUPPLY_SPACE if SUPPLY_WIDTH in (width, previous) else TRACK_SPACE
            centre = -(-(y + width // 2) // pitch) * pitch
            placed.append((centre, width, members))
            y, previous = centre + width // 2, width
        return placed, y


def _sides(polygon):
    """The four sides of a ring polygon as boxes."""
    outer = polygon.bbox()
    if not polygon.holes():
        return [outer]
    points = list(polygon.each_point_hole(0))
    inner = box(min(p.x for p in points), min(p.y for p in points), max(p.x for p in points), max(p.y for p in points))
    return [box(outer.left, outer.bottom, outer.right, inner.bottom), box(outer.left, inner.top, outer.right, outer.top),
            box(outer.left, inner.bottom, inner.left, inner.top), box(inner.right, inner.bottom, outer.right, inner.top)]


def _corners(shape):
    return shape.left, shape.bottom, shape.right, shape.top
