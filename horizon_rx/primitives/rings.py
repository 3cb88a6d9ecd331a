"""Closed substrate (ptap) and n-well (ntap) rings.

laygo2 has no shape for a closed ring with corners, so the diffusion and
Metal1 of a ring are klayout.db polygons with a hole; laygo2 sees the ring's
bounding box and its pin.  The n-well ring draws no nSD: n+ diffusion is
Activ outside pSD, and nSD belongs to Rhigh only.
"""

import numbers

import klayout.db as db

from ..layout import Drawing, LayoutError, Primitive, box, check_name, check_size
from ..tech import snap

KINDS = ("substrate", "nwell")


def check_ring_width(tech, width, what="ring width"):
    """None draws the narrowest ring. Any other width is whole nm on the grid and holds a contact."""
    if width is None:
        return
    check_size(what, width)
    minimum = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    if width < minimum:
        raise LayoutError(f"{what} {width} nm is under {minimum} nm, the narrowest that holds a contact (Cnt.a, Cnt.c)")


def _signed(value):
    return f"m{-value}" if value < 0 else str(value)


class Ring(Primitive):
    """A ring of width `width` around the inner box (x0, y0, x1, y1), in nm."""

    def __init__(self, tech, kind, inner, width=None, net=None):
        super().__init__(tech)
        if not isinstance(kind, str) or kind not in KINDS:
            raise LayoutError(f"unknown ring kind {kind!r}, kinds are {', '.join(KINDS)}")
        check_ring_width(tech, width)
        if (not isinstance(inner, (tuple, list)) or len(inner) != 4
                or not all(isinstance(value, numbers.Integral) and not isinstance(value, bool) for value in inner)):
            raise LayoutError(f"inner must be four whole nm (x0, y0, x1, y1), not {inner!r}")
        default_net = "vss" if kind == "substrate" else "vdd"
        check_name("net", default_net if net is None else net)
        self.kind = kind
        self.cont = tech.rule("Cnt_a")
        self.cont_space = tech.rule("Cnt_b")
        minimum = self.cont + 2 * tech.rule("Cnt_c")
        self.width = minimum if width is None else width
        x0, y0, x1, y1 = (int(value) for value in inner)
        if x1 - x0 < self.cont or y1 - y0 < self.cont:
            raise LayoutError(f"inner {tuple(inner)} is {x1 - x0} by {y1 - y0} nm, "
                              f"and a ring's inner box must be at least a contact of {self.cont} nm (Cnt.a) each way")
        self.inner = box(snap(x0, up=False), snap(y0, up=False), snap(x1), snap(y1))
        self.net = net or default_net
        self.cell = f"ring_{'sub' if kind == 'substrate' else 'nw'}_{self.inner.width()}x{self.inner.height()}"
        if (self.inner.left, self.inner.bottom) != (0, 0):
            self.cell += f"_at_{_signed(self.inner.left)}_{_signed(self.inner.bottom)}"
        if self.width != minimum:
            self.cell += f"_w{self.width}"
        if self.net != default_net:
            self.cell += f"_net_{self.net}"
        self.ports = (self.net,)

    @property
    def outer(self):
        return self.inner.enlarged(self.width, self.width)

    def well_box(self):
        """The NWell of an n-well ring: the ring and all it holds, with NW.e around the ntap."""
        margin = self.tech.rule("NW_e")
        return self.outer.enlarged(margin, margin)

    def extent(self):
        """Outermost box the ring draws, wells and implants included."""
        if self.kind == "nwell":
            return self.well_box()
        margin = self.tech.rule("pSD_c1") + 70
        return self.outer.enlarged(margin, margin)

    def draw(self):
        tech = self.tech
        drawing = Drawing()
        ring = (db.Region(self.outer) - db.Region(self.inner)).merged()
        for polygon in ring.each():
            drawing.polygon("Activ", polygon)
            drawing.polygon("Metal1", polygon)
        if self.kind == "substrate":
            margin = tech.rule("pSD_c1") + 70
            implant = (db.Region(self.outer.enlarged(margin, margin)) - db.Region(self.inner.enlarged(-margin, -margin))).merged()
            for polygon in implant.each():
                drawing.polygon("pSD", polygon)
        else:
            drawing.rect("NWell", *_corners(self.well_box()))
        for x, y in self.contact_centers():
            half = self.cont // 2
            drawing.rect("Cont", x - half, y - half, x + half, y + half)
        outer = self.outer
        drawing.pin(self.net, "Metal1", box(outer.left, outer.bottom, outer.right, outer.bottom + self.width))
        return drawing

    def contact_centers(self):
        """Contacts on the centre line of each side, spread evenly, corners included."""
        outer, half_width = self.outer, self.width // 2
        # 10 nm over the Cnt.b pitch, so snapping to the grid cannot bring two contacts too close
        pitch = self.cont + self.cont_space + 10
        left, right = outer.left + half_width, outer.right - half_width
        bottom, top = outer.bottom + half_width, outer.top - half_width
        centers = []
        for y in (bottom, top):
            centers += [(x, y) for x in _spread(left, right, pitch)]
        for x in (left, right):
            centers += [(x, y) for y in _spread(bottom, top, pitch)[1:-1]]
        return [(snap(x, up=False), snap(y, up=False)) for x, y in centers]

    def subckt(self):
        return f".subckt {self.cell} {self.net}\n.ends {self.cell}\n"


def _spread(start, stop, pitch):
    """Points from start to stop, both included, no closer than pitch."""
    count = max(1, (stop - start) // pitch)
    step = (stop - start) / count
    return [int(round(start + i * step)) for i in range(count + 1)]


def _corners(shape):
    return shape.left, shape.bottom, shape.right, shape.top
