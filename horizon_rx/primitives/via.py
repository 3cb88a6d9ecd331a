"""Via stack from any metal to any metal, and a labelled pin on metal."""

import math

from ..layout import Drawing, LayoutError, Primitive, as_template, check_count, check_name, check_size
from ..tech import METALS, VIAS, cut_current_ma, snap


def _area_fit(tech, metal, width, height):
    """Grow the shorter side of a pad until it meets the metal's minimum area."""
    need = tech.metal_area(metal)
    if width * height >= need:
        return width, height
    if width <= height:
        return snap(-(-need // height)), height
    return width, snap(-(-need // width))


def array_space(tech, via, rows, columns):
    """Space between the cuts of an array: V1.b1 and Vn.b1 widen it for more than
    three rows and more than three columns."""
    if via in ("Via1", "Via2", "Via3", "Via4") and rows > 3 and columns > 3:
        return tech.rule("V1_b1" if via == "Via1" else "Vn_b1")
    return tech.via_space(via)


def cut_array(tech, via, rows, columns):
    """Size (width, height) of a block of cuts and their lower-left corners."""
    if rows < 1 or columns < 1:
        raise LayoutError(f"a via needs at least one cut row and column, got {rows} x {columns}")
    size = tech.via_size(via)
    space = array_space(tech, via, rows, columns)
    corners = [(c * (size + space), r * (size + space)) for r in range(rows) for c in range(columns)]
    return (columns * size + (columns - 1) * space, rows * size + (rows - 1) * space), corners


def pad_size(tech, via, metal, block, horizontal=True, fit_area=True):
    """Metal pad around a block of cuts: the wide enclosure along `horizontal`."""
    narrow, wide = tech.enclosure(via, metal)
    width, height = block
    if horizontal:
        width, height = width + 2 * wide, height + 2 * narrow
    else:
        width, height = width + 2 * narrow, height + 2 * wide
    width, height = max(width, tech.metal_width(metal)), max(height, tech.metal_width(metal))
    return _area_fit(tech, metal, width, height) if fit_area else (width, height)


class ViaStack(Primitive):
    """Cuts from `bottom` up to `top`, centred on the origin, with every pad at
    its minimum area (M1.d, Mn.d).  One port, `net`, labelled on the top metal.

    fit_area=False leaves the pads at their enclosure size, for a via that
    lands on wires whose merged shapes meet the area rule; a list of metals
    fits only those pads."""

    ports = ("net",)

    def __init__(self, tech, bottom="Metal1", top="Metal2", rows=1, columns=1, net="net", pin=True, fit_area=True):
        super().__init__(tech)
        for metal in (bottom, top):
            check_metal(metal)
        if METALS.index(top) <= METALS.index(bottom):
            raise LayoutError(f"a via stack goes up: {bottom} to {top} is not")
        check_count("rows", rows, 1, "a via needs at least one row of cuts")
        check_count("columns", columns, 1, "a via needs at least one column of cuts")
        check_name("net", net)
        if not isinstance(pin, bool):
            raise LayoutError(f"pin must be True or False, not {pin!r}")
        stack = METALS[METALS.index(bottom):METALS.index(top) + 1]
        if not isinstance(fit_area, bool):
            if not isinstance(fit_area, (list, tuple)) or not all(isinstance(metal, str) and metal in stack for metal in fit_area):
                raise LayoutError(f"fit_area must be True, False or a list of the stack's metals {', '.join(stack)}, "
                                  f"not {fit_area!r}")
            fitted = [metal for metal in stack if metal in fit_area]
            fit_area = fitted if 0 < len(fitted) < len(stack) else bool(fitted)
        self.bottom, self.top, self.rows, self.columns = bottom, top, rows, columns
        self.net, self.with_pin, self.fit_area = net, pin, fit_area
        self.ports = (net,)
        self.cell = f"via_{short_name(bottom)}_{short_name(top)}_{rows}x{columns}"
        if fit_area is False:
            self.cell += "_unfitted"
        elif fit_area is not True:
            self.cell += "_fit" + "".join(f"_{short_name(metal)}" for metal in fit_area)
        if not pin:
            self.cell += "_nopin"
        # the net goes last, since a net name may hold underscores
        if net != "net":
            self.cell += f"_net_{net}"

    def draw(self):
        drawing = Drawing()
        lower = METALS.index(self.bottom)
        upper = METALS.index(self.top)
        pads = {}
        for index in range(lower, upper):
            metal, above = METALS[index], METALS[index + 1]
            via = VIAS[metal]
            block, corners = cut_array(self.tech, via, self.rows, self.columns)
            x0, y0 = -(block[0] // 2), -(block[1] // 2)
            x0, y0 = snap(x0, up=False), snap(y0, up=False)
            for cx, cy in corners:
                size = self.tech.via_size(via)
                drawing.rect(via, x0 + cx, y0 + cy, x0 + cx + size, y0 + cy + size)
            for pad_metal in (metal, above):
                fit = self.fit_area if isinstance(self.fit_area, bool) else pad_metal in self.fit_area
                width, height = pad_size(self.tech, via, pad_metal, block, fit_area=fit)
                old = pads.get(pad_metal, (0, 0))
                pads[pad_metal] = (max(old[0], width), max(old[1], height))
        for metal, (width, height) in pads.items():
            shape = drawing.rect(metal, -snap(width // 2 + width % 2), -snap(height // 2 + height % 2),
                                 snap(width // 2 + width % 2), snap(height // 2 + height % 2))
            if metal == self.top and self.with_pin:
                drawing.pin(self.net, metal, shape)
        return drawing

    def subckt(self):
        return f".subckt {self.cell} {self.net}\n.ends {self.cell}\n"


def short_name(metal):
    return {"TopMetal1": "tm1"}.get(metal, "m" + metal[-1])


def check_metal(metal):
    if not isinstance(metal, str) or metal not in METALS:
        raise LayoutError(f"unknown metal {metal!r}, metals are {', '.join(METALS)}")


def via_template(tech, bottom, top):
    """laygo2 template of a one-cut via between two metals, for the routing grids.

    Its pads keep their enclosure size, since a grid via always lands on wires."""
    return as_template(lambda tech_, **params: ViaStack(tech_, bottom=bottom, top=top, pin=False, fit_area=False, **params),
                       tech, f"via_{short_name(bottom)}_{short_name(top)}")


def array_enclosure(tech, via):
    """Enclosure of an array's cuts on every side by both its metals: the wider one
    of each pair, so a pad of any shape holds the array."""
    below = next(metal for metal, cut in VIAS.items() if cut == via)
    above = METALS[METALS.index(below) + 1]
    return max(max(tech.enclosure(via, below)), max(tech.enclosure(via, above)))


def fit_cuts(tech, via, width, height):
    """(columns, rows) of the most cuts of `via` that a pad of width by height nm holds."""
    size, enclosure = tech.via_size(via), array_enclosure(tech, via)

    def count(extent, space):
        return max(0, (extent - 2 * enclosure + space) // (size + space))

    narrow = tech.via_space(via)
    columns, rows = count(width, narrow), count(height, narrow)
    if array_space(tech, via, rows, columns) == narrow:
        return columns, rows
    wide = array_space(tech, via, rows, columns)
    options = [(count(width, wide), count(height, wide)), (columns, min(rows, 3)), (min(columns, 3), rows)]
    options = [(c, r) for c, r in options if array_space(tech, via, r, c) == (wide if c > 3 and r > 3 else narrow)]
    return max(options, key=lambda pair: (pair[0] * pair[1], pair[0]))


def cuts_for_current(cut, current):
    """Cuts that carry `current` mA at the kit's limit per cut."""
    if not isinstance(current, (int, float)) or isinstance(current, bool) or not current > 0:
        raise LayoutError(f"current must be a positive number of mA, not {current!r}")
    return max(1, math.ceil(current / cut_current_ma(cut) - 1e-9))


class ViaArray(Primitive):
    """Cuts from `bottom` up to `top` inside one rectangle of width by height nm,
    centred on the origin, every metal of the stack drawn over the whole rectangle.

    cuts asks for that many cuts at every level and current (mA) for as many as
    the kit's limit per cut needs, each refused where the rectangle holds fewer.
    With neither, every level holds as many cuts as fit. The array at each level
    is as wide as the rectangle allows, and a short last row is centred."""

    def __init__(self, tech, bottom="Metal1", top="Metal2", width=1000, height=1000, cuts=None, current=None,
                 net="net", pin=True):
        super().__init__(tech)
        for metal in (bottom, top):
            check_metal(metal)
        if METALS.index(top) <= METALS.index(bottom):
            raise LayoutError(f"a via array goes up: {bottom} to {top} is not")
        check_size("width", width)
        check_size("height", height)
        check_name("net", net)
        if cuts is not None and current is not None:
            raise LayoutError("give cuts or current, not both")
        if cuts is not None:
            check_count("cuts", cuts, 1, "an array needs at least one cut")
        self.bottom, self.top, self.width, self.height = bottom, top, width, height
        self.net, self.with_pin = net, pin
        self.levels = [VIAS[metal] for metal in METALS[METALS.index(bottom):METALS.index(top)]]
        for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            least = tech.metal_width(metal)
            if min(width, height) < least:
                raise LayoutError(f"a {width} by {height} nm pad is under the {least} nm width of {metal} "
                                  f"({'TM1.a' if metal == 'TopMetal1' else 'M1.a' if metal == 'Metal1' else 'Mn.a'})")
            if width * height < tech.metal_area(metal):
                raise LayoutError(f"a {width} by {height} nm pad is under the minimum area of {metal} (M1.d, Mn.d)")
        self.wanted = {}
        for via in self.levels:
            columns, rows = fit_cuts(tech, via, width, height)
            room = columns * rows
            if room == 0:
                raise LayoutError(f"a {width} by {height} nm pad holds no cut of {via} ({via} size and enclosure rules)")
            need = cuts if cuts is not None else cuts_for_current(via, current) if current is not None else room
            if need > room:
                asked = f"{cuts} cuts" if cuts is not None else f"{current} mA"
                raise LayoutError(f"{asked} need {need} cuts of {via}, and a {width} by {height} nm pad holds "
                                  f"{room} ({via} size, space and enclosure rules)")
            self.wanted[via] = need
        self.ports = (net,)
        self.cell = f"viaarray_{short_name(bottom)}_{short_name(top)}_{width}x{height}"
        if cuts is not None:
            self.cell += f"_c{cuts}"
        elif current is not None:
            self.cell += f"_i{str(current).replace('.', 'p')}"
        if not pin:
            self.cell += "_nopin"
        if net != "net":
            self.cell += f"_net_{net}"

    def layout_of(self, via):
        """(columns, rows, space) of the cuts drawn at one level."""
        columns, rows = fit_cuts(self.tech, via, self.width, self.height)
        need = self.wanted[via]
        columns = min(columns, need)
        rows = -(-need // columns)
        return columns, rows, array_space(self.tech, via, rows, columns)

    def cut_count(self, via):
        return self.wanted[via]

    def draw(self):
        drawing = Drawing()
        half_w, half_h = self.width // 2, self.height // 2
        for metal in METALS[METALS.index(self.bottom):METALS.index(self.top) + 1]:
            shape = drawing.rect(metal, -half_w, -half_h, self.width - half_w, self.height - half_h)
            if metal == self.top and self.with_pin:
                drawing.pin(self.net, metal, shape)
        for via in self.levels:
            columns, rows, space = self.layout_of(via)
            size, pitch = self.tech.via_size(via), self.tech.via_size(via) + space
            left_over = self.wanted[via]
            y = snap(-(rows * size + (rows - 1) * space) // 2, up=False)
            for _ in range(rows):
                here = min(columns, left_over)
                x = snap(-(here * size + (here - 1) * space) // 2, up=False)
                for k in range(here):
                    drawing.rect(via, x + k * pitch, y, x + k * pitch + size, y + size)
                left_over -= here
                y += pitch
        return drawing

    def subckt(self):
        return f".subckt {self.cell} {self.net}\n.ends {self.cell}\n"


class PinShape(Primitive):
    """A labelled pin shape on one metal, at least its minimum width and area."""

    def __init__(self, tech, metal="Metal1", net="net", width=None, height=None):
        super().__init__(tech)
        check_metal(metal)
        check_name("net", net)
        for label, value in (("width", width), ("height", height)):
            if value is not None:
                check_size(label, value)
                if value <= 0:
                    raise LayoutError(f"{label} {value} nm is not a positive size")
        self.metal, self.net = metal, net
        side = tech.metal_width(metal)
        width, height = max(width or side, side), max(height or side, side)
        self.width, self.height = _area_fit(tech, metal, width, height)
        self.cell = f"pin_{short_name(metal)}"
        if (self.width, self.height) != _area_fit(tech, metal, side, side):
            self.cell += f"_{self.width}x{self.height}"
        if net != "net":
            self.cell += f"_net_{net}"
        self.ports = (net,)

    def draw(self):
        drawing = Drawing()
        shape = drawing.rect(self.metal, 0, 0, self.width, self.height)
        drawing.pin(self.net, self.metal, shape)
        return drawing

    def subckt(self):
        return f".subckt {self.cell} {self.net}\n.ends {self.cell}\n"
