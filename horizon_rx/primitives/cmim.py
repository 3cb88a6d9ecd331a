"""Bank of cap_cmim units in rows and columns, with its substrate ring.

Every unit is a MIM rectangle with its own block of Vmim cuts. The units
share one Metal5 plate, which reaches past the TopMetal1 plate over them at
the bottom for the bottom plate's pin. The substrate ring gives the plates'
parasitics a node, so the bottom plate's load can be measured.
"""

import json
import re

from ..layout import LayoutError, Primitive, check_name, check_size, flatten, new_design
from ..tech import TechnologyError, snap
from .composite import RING_CLEARANCE, _bottom_side, _pin, _place, _rect
from .mos import um
from .rings import Ring, check_ring_width

# Magic rebuilds Vmim on this space and the kit's cells use it, though TV1.b alone allows 0.42 um
VMIM_SPACE = 840
# TopMetal1 plate past the MIM grid, so no TopMetal1 edge meets a MIM edge
TOP_MARGIN = 300
# Metal5 below the TopMetal1 plate, room for Via4 landings 0.81 um clear of the MIM
BOTTOM_STRAP = 1000

_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def kit_capacitance(tech):
    """The kit's cap_cmim capacitance per area in fF/um2 and per perimeter in fF/um.

    Read from the PCell table beside the rule table (cmim_caspec 1.5m F/m2,
    cmim_cpspec 40p F/m)."""
    try:
        table = json.loads(tech.rule_file.read_text())["pcells"]
        area, perimeter = table["cmim_caspec"], table["cmim_cpspec"]
    except (KeyError, TypeError, ValueError):
        raise TechnologyError(f"the kit's {tech.rule_file.name} has no cmim_caspec and cmim_cpspec") from None
    return _si(area) * 1e3, _si(perimeter) * 1e9


def _si(value):
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([afpnum]?)\s*", str(value))
    if not match:
        raise TechnologyError(f"'{value}' is not a number with an SI prefix")
    return float(match.group(1)) * _SI[match.group(2)]


class CmimBank(Primitive):
    """cap_cmim units of `width` by `length` nm (square when length is None),
    `rows` by `columns`, with ports top (TopMetal1), bot (Metal5) and vss
    (the substrate ring)."""

    ports = ("top", "bot", "vss")

    def __init__(self, tech, width, length=None, rows=1, columns=1, ring_width=None, name=None):
        super().__init__(tech)
        length = width if length is None else length
        for label, count in (("rows", rows), ("columns", columns)):
            if not isinstance(count, int) or isinstance(count, bool):
                raise LayoutError(f"{label} must be a whole number, not {count!r}")
        if rows < 1 or columns < 1:
            raise LayoutError(f"a bank needs at least one unit, got {rows} x {columns}")
        for label, value in (("width", width), ("length", length)):
            check_size(f"unit {label}", value)
            if value < tech.rule("Mim_a"):
                raise LayoutError(f"unit {label} {value} nm is under the kit minimum of {tech.rule('Mim_a')} nm (MIM.a)")
        area_um2 = width * length / 1e6
        # MIM.f and MIM.g are areas in um2, which rule() returns times 1000
        smallest, largest = tech.rule("Mim_f") / 1000, tech.rule("Mim_g") / 1000
        if area_um2 < smallest:
            raise LayoutError(f"unit area {area_um2:g} um2 is under the kit minimum of {smallest:g} um2 (MIM.f)")
        if area_um2 > largest:
            raise LayoutError(f"unit area {area_um2:g} um2 is over the kit maximum of {largest:g} um2 (MIM.g)")
        check_ring_width(tech, ring_width)
        check_name("name", name, optional=True)
        self.width, self.length, self.rows, self.columns = width, length, rows, columns
        self.ring_width = ring_width
        self.space = tech.rule("Mim_b")
        drawn = f"cmim_w{width}_l{length}_{rows}x{columns}"
        if ring_width is not None:
            drawn += f"_ring{ring_width}"
        self.cell = name or drawn

    @property
    def units(self):
        return self.rows * self.columns

    def area_um2(self):
        """Drawn MIM area of the whole bank."""
        return self.units * self.width * self.length / 1e6

    def perimeter_um(self):
        return self.units * 2 * (self.width + self.length) / 1e3

    def unit_origins(self):
        """Lower-left corner of each unit's MIM, row by row from the bottom."""
        return [(column * (self.width + self.space), row * (self.length + self.space))
                for row in range(self.rows) for column in range(self.columns)]

    def grid_box(self):
        """(x0, y0, x1, y1) of the MIM grid."""
        return (0, 0, self.columns * self.width + (self.columns - 1) * self.space,
                self.rows * self.length + (self.rows - 1) * self.space)

    def cuts(self, side):
        """Start offsets of the Vmim cuts along one side of a unit, centred with MIM.d all round."""
        size, enclosure = self.tech.rule("TV1_a"), self.tech.rule("Mim_d")
        count = (side - 2 * enclosure + VMIM_SPACE) // (size + VMIM_SPACE)
        block = count * size + (count - 1) * VMIM_SPACE
        first = snap((side - block) // 2, up=False)
        return [first + index * (size + VMIM_SPACE) for index in range(count)]

    def top_box(self):
        x0, y0, x1, y1 = self.grid_box()
        margin_x = max(TOP_MARGIN, snap(-(-(self.tech.rule("TM1_a") - (x1 - x0)) // 2)))
        margin_y = max(TOP_MARGIN, snap(-(-(self.tech.rule("TM1_a") - (y1 - y0)) // 2)))
        return x0 - margin_x, y0 - margin_y, x1 + margin_x, y1 + margin_y

    def bottom_box(self):
        x0, y0, x1, y1 = self.grid_box()
        enclosure = self.tech.rule("Mim_c")
        top = self.top_box()
        left, right = min(x0 - enclosure, top[0] - enclosure), max(x1 + enclosure, top[2] + enclosure)
        upper = max(y1 + enclosure, top[3])
        return left, min(y0 - enclosure, top[1]) - BOTTOM_STRAP, right, upper

    def draw(self):
        tech = self.tech
        design = new_design(self.cell)
        size = tech.rule("TV1_a")
        xs, ys = self.cuts(self.width), self.cuts(self.length)
        for x0, y0 in self.unit_origins():
            _rect(design, "MIM", x0, y0, x0 + self.width, y0 + self.length)
            for y in ys:
                for x in xs:
                    _rect(design, "Vmim", x0 + x, y0 + y, x0 + x + size, y0 + y + size)

        top = self.top_box()
        bottom = self.bottom_box()
        _rect(design, "TopMetal1", *top)
        _rect(design, "Metal5", *bottom)
        _pin(design, "top", "TopMetal1", *top)
        _pin(design, "bot", "Metal5", bottom[0], bottom[1], bottom[2], top[1])

        inner = (bottom[0] - RING_CLEARANCE, bottom[1] - RING_CLEARANCE,
                 bottom[2] + RING_CLEARANCE, bottom[3] + RING_CLEARANCE)
        ring = Ring(tech, "substrate", inner, width=self.ring_width, net="vss")
        _place(design, tech, ring, 0, 0, "ring")
        _pin(design, "vss", "Metal1", *_bottom_side(ring))
        self.ring = ring
        return flatten(design)

    def subckt(self):
        lines = [f".subckt {self.cell} {' '.join(self.ports)}"]
        # the kit's cap_cmim takes its top plate first
        lines += [f"XC{index} top bot cap_cmim w={um(self.width)} l={um(self.length)} m=1"
                  for index in range(1, self.units + 1)]
        lines.append(f".ends {self.cell}")
        return "\n".join(lines) + "\n"

    def drawn_capacitance_ff(self, perimeter=False):
        """Area times the kit's capacitance per area, and the perimeter term if asked."""
        area, edge = kit_capacitance(self.tech)
        return self.area_um2() * area + (self.perimeter_um() * edge if perimeter else 0.0)
