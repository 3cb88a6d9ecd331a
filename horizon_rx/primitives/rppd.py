"""Arrays of rppd units side by side, in series or in parallel, inside a substrate ring.

Each unit is a straight PolyRes body with a contacted GatPoly head at each
end, and all units share one SalBlock, pSD and EXTBlock, as the kit's
multi-stripe resistors do.  The dummy unit at each end has both heads on the
ring's net, so LVS sees it shorted and drops it.  The subcircuit lists one
kit `rppd` for each real unit.
"""

from ..layout import Drawing, LayoutError, Primitive, check_count, check_name, check_size, flatten, new_design
from .composite import _bottom_side, _pin, _place, _rect
from .mos import um
from .rings import Ring, check_ring_width

CONNECTIONS = ("series", "parallel")

# The ring's pSD reaches 100 nm inside the ring and must stay 310 nm (EXTB.c)
# from EXTBlock.
RING_CLEARANCE = 500


class RppdRow(Primitive):
    """The units of an array, dummies included, with their heads, contacts and markers.

    Unit 0 and the last unit are the dummies.  Bodies run from y = 0 to y = length."""

    def __init__(self, tech, width, length, units, space=None):
        super().__init__(tech)
        rule = tech.rule
        check_size("unit width", width)
        check_size("unit length", length)
        check_count("units", units, 1, "a row needs at least one unit")
        if space is not None:
            check_size("space", space)
        self.unit_width, self.unit_length, self.units = width, length, units
        self.space = rule("Gat_b") if space is None else space
        self.cont = rule("CntB_a")
        self.poly_enclosure = rule("CntB_d")
        # Metal1 pads leave CntB.h1 around the bar and stop inside the head's sides
        self.pad_inset = self.poly_enclosure - rule("CntB_h1")
        # Rppd.c is a minimum and a maximum, so the contacts sit exactly this far from the body
        self.cont_to_body = rule("Rppd_c")
        self.head = self.cont_to_body + self.cont + self.poly_enclosure
        self.salblock_extension = rule("Sal_c")
        self.marker_enclosure = max(rule("Rppd_b"), rule("Rppd_d"))
        self.cell = f"rppdrow_w{width}_l{length}_u{units}" + ("" if space is None else f"_s{space}")

    def unit_x(self, index):
        return index * (self.unit_width + self.space)

    def pad(self, index, end):
        """Metal1 pad (x0, y0, x1, y1) of a unit's 'bottom' or 'top' head."""
        x0 = self.unit_x(index)
        margin = self.head - self.cont_to_body - self.cont
        if end == "bottom":
            y0, y1 = -self.head, -self.cont_to_body + margin
        else:
            y0, y1 = self.unit_length + self.cont_to_body - margin, self.unit_length + self.head
        return x0 + self.pad_inset, y0, x0 + self.unit_width - self.pad_inset, y1

    def markers(self):
        """The box of SalBlock's sides and the heads' ends, which pSD and EXTBlock cover."""
        left = -self.salblock_extension
        right = self.unit_x(self.units - 1) + self.unit_width + self.salblock_extension
        return left, -self.head - self.marker_enclosure, right, self.unit_length + self.head + self.marker_enclosure

    def draw(self):
        d = Drawing()
        width, length, head = self.unit_width, self.unit_length, self.head
        for index in range(self.units):
            x0 = self.unit_x(index)
            d.rect("PolyRes", x0, 0, x0 + width, length)
            d.rect("GatPoly", x0, -head, x0 + width, 0)
            d.rect("GatPoly", x0, length, x0 + width, length + head)
            # one contact bar across each head, as in the kit's cell
            bar = (x0 + self.poly_enclosure, x0 + width - self.poly_enclosure)
            d.rect("Cont", bar[0], -self.cont_to_body - self.cont, bar[1], -self.cont_to_body)
            d.rect("Cont", bar[0], length + self.cont_to_body, bar[1], length + self.cont_to_body + self.cont)
            for end in ("bottom", "top"):
                d.rect("Metal1", *self.pad(index, end))
        left, bottom, right, top = self.markers()
        d.rect("SalBlock", left, 0, right, length)
        d.rect("pSD", left, bottom, right, top)
        d.rect("EXTBlock", left, bottom, right, top)
        return d

    def subckt(self):
        return f".subckt {self.cell}\n.ends {self.cell}\n"


class RppdArray(Primitive):
    """`count` rppd units of `width` by `length` nm, joined in series or in parallel,
    with a dummy unit at each end, inside a substrate ring.

    Ports a and b are the array's ends, on Metal1 heads or bars, and vss is the ring."""

    ports = ("a", "b", "vss")

    def __init__(self, tech, width=1000, length=2000, count=2, connection="series", ring_width=None, name=None,
                 pad_length=None):
        super().__init__(tech)
        if connection not in CONNECTIONS:
            raise LayoutError(f"connection must be 'series' or 'parallel', not '{connection}'")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise LayoutError(f"an array needs a whole count of at least one unit, got {count!r}")
        for what, value in (("width", width), ("length", length)):
            check_size(f"unit {what}", value)
        if width < tech.rule("Rppd_a"):
            raise LayoutError(f"unit width {width} nm is under {tech.rule('Rppd_a')} nm, the kit minimum (Rppd.a)")
        if length < tech.rule("Rppd_e"):
            raise LayoutError(f"unit length {length} nm is under {tech.rule('Rppd_e')} nm, the kit minimum (Rppd.e)")
        check_ring_width(tech, ring_width)
        check_name("name", name, optional=True)
        if pad_length is not None:
            check_size("pad_length", pad_length)
        self.width, self.length, self.count, self.connection = width, length, count, connection
        self.pad_length = pad_length
        self.ring_width = ring_width
        self.row = RppdRow(tech, width, length, count + 2)
        drawn = f"rppd_{connection}_w{width}_l{length}_n{count}"
        if ring_width is not None:
            drawn += f"_ring{ring_width}"
        if pad_length is not None:
            drawn += f"_pad{pad_length}"
        self.cell = name or drawn
        if pad_length is not None:
            least = self.row.pad(1, "bottom")
            if pad_length < least[3] - least[1]:
                raise LayoutError(f"pad_length {pad_length} nm is under the {least[3] - least[1]} nm of a head's own pad")

    def real(self):
        """Row indices of the real units, dummies left out."""
        return list(range(1, self.count + 1))

    def links(self):
        """(unit, unit, end) of each Metal1 link in a series array."""
        if self.connection == "parallel":
            return []
        return [(unit, unit + 1, "top" if k % 2 == 0 else "bottom") for k, unit in enumerate(self.real()[:-1])]

    def ends(self):
        """(unit, end) of port a and of port b in a series array."""
        last = self.count - 1
        return (1, "bottom"), (self.count, "bottom" if last % 2 else "top")

    def port_pad(self, unit, end, x1=None):
        """The Metal1 of a port's head, grown away from the body to pad_length, so that a
        via array lands on it."""
        x0, y0, own_x1, y1 = self.row.pad(unit, end)
        x1 = own_x1 if x1 is None else x1
        if self.pad_length is not None:
            if end == "bottom":
                y0 = y1 - self.pad_length
            else:
                y1 = y0 + self.pad_length
        return x0, y0, x1, y1

    def draw(self):
        tech, row = self.tech, self.row
        design = new_design(self.cell)
        design.append(row.instance(name="row"))
        left, bottom, right, top = row.markers()
        if self.pad_length is not None:
            # the grown pads keep the Metal1 space to the ring with room to spare
            bottom = min(bottom, self.port_pad(1, "bottom")[1] - 400 + RING_CLEARANCE)
            top = max(top, self.port_pad(1, "top")[3] + 400 - RING_CLEARANCE)
        inner = (left - RING_CLEARANCE, bottom - RING_CLEARANCE, right + RING_CLEARANCE, top + RING_CLEARANCE)
        ring = Ring(tech, "substrate", inner, width=self.ring_width, net="vss")
        _place(design, tech, ring, 0, 0, "ring")
        inner_box = ring.inner

        # dummy heads into the ring's sides
        for unit, side in ((0, inner_box.left - 10), (row.units - 1, inner_box.right + 10)):
            for end in ("bottom", "top"):
                x0, y0, x1, y1 = row.pad(unit, end)
                _rect(design, "Metal1", side, y0, x1 if side < x0 else x0, y1)

        if self.connection == "parallel":
            for port, end in (("a", "bottom"), ("b", "top")):
                shape = self.port_pad(1, end, row.pad(self.count, end)[2])
                _rect(design, "Metal1", *shape)
                _pin(design, port, "Metal1", *shape)
        else:
            for first, second, end in self.links():
                x0, y0, _, y1 = row.pad(first, end)
                _, _, x1, _ = row.pad(second, end)
                _rect(design, "Metal1", x0, y0, x1, y1)
            for port, (unit, end) in zip(("a", "b"), self.ends()):
                shape = self.port_pad(unit, end)
                _rect(design, "Metal1", *shape)
                _pin(design, port, "Metal1", *shape)
        _pin(design, "vss", "Metal1", *_bottom_side(ring))
        return flatten(design)

    def instances(self):
        """SPICE lines of the real units, in the form of the kit's xschem symbol."""
        size = f"rppd w={um(self.width)} l={um(self.length)} m=1 b=0"
        if self.connection == "parallel":
            return [f"XR{k} a b vss {size}" for k in range(self.count)]
        nets = ["a"] + [f"n{k}" for k in range(1, self.count)] + ["b"]
        return [f"XR{k} {nets[k]} {nets[k + 1]} vss {size}" for k in range(self.count)]

    def subckt(self):
        lines = [f".subckt {self.cell} {' '.join(self.ports)}"]
        lines += self.instances()
        lines.append(f".ends {self.cell}")
        return "\n".join(lines) + "\n"
