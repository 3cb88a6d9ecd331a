"""Current mirror: diode and output devices interleaved in one row.

The row holds units of two fingers around one drain column, as in the
inverter pair. Diode units (letter A of the pattern) have their drains on
the gate net, joined to the gate track by a Via1 where each drain's Metal2
crosses it. Output units (letter B) have their drains on a Metal3 bar.
Both devices share the gate track, the rail and the end dummies.
"""

from ..layout import LayoutError, Primitive, check_count, check_name, flatten, new_design
from .composite import (RING_CLEARANCE, _drain_bar, _pin, _place, _rect, _row_extent, _via, check_pattern,
                        rail_x, rings_around, strap_suffix)
from .mos import MosRow, check_finger, check_kind, check_length, check_straps
from .rings import check_ring_width


class CurrentMirror(Primitive):
    """A mirror of ratio `ratio` (output units per diode unit).

    units: diode units, each two fingers of `width`; the output has
    units * ratio units. Ports ref (diode node), out, the rail, and vss for
    a PMOS mirror's substrate ring."""

    def __init__(self, tech, kind="nmos", width=2000, length=500, units=1, ratio=1, pattern=None,
                 ring_width=None, name=None, straps=False, rail_width=None, drain_strap=None):
        super().__init__(tech)
        check_straps(tech, straps, rail_width, drain_strap)
        self.straps, self.rail_width, self.drain_strap = straps, rail_width, drain_strap
        check_kind(kind)
        check_finger(tech, width)
        check_length(tech, length)
        check_count("units", units, 1, "a mirror needs at least one diode unit")
        if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
            raise LayoutError(f"ratio {ratio!r} cannot be interleaved, "
                              "because it must be a whole number of output units per diode unit")
        check_ring_width(tech, ring_width)
        check_name("name", name, optional=True)
        self.kind, self.width, self.length = kind, width, length
        self.units, self.ratio, self.ring_width = units, ratio, ring_width
        self.pattern = check_pattern(pattern, 2 * units, 2 * units * ratio)
        self.rail = "vss" if kind == "nmos" else "vdd"
        gates, columns = [None], [self.rail, self.rail]
        for letter in self.pattern:
            gates += ["ref", "ref"]
            columns += ["ref" if letter == "A" else "out", self.rail]
        gates.append(None)
        columns.append(self.rail)
        # defaults stay out of the name, and the ring width is spelled out because r is the ratio
        drawn = f"mirror_{kind[0]}_w{width}_l{length}_u{units}_r{ratio}"
        if self.pattern != check_pattern(None, 2 * units, 2 * units * ratio):
            drawn += f"_{self.pattern.lower()}"
        if ring_width is not None:
            drawn += f"_ring{ring_width}"
        self.cell = name or drawn + strap_suffix(straps, rail_width, drain_strap)
        self.row = MosRow(tech, kind, width, length, gates, columns, rail=self.rail, name=f"{self.cell}_row",
                          straps=straps, rail_width=rail_width, drain_strap=drain_strap)
        self.ports = ("ref", "out", "vss") if kind == "nmos" else ("ref", "out", "vdd", "vss")

    def draw(self):
        tech, row = self.tech, self.row
        design = new_design(self.cell)
        _place(design, tech, row, 0, 0, "row")
        x0, y0, x1, y1 = _row_extent(row)
        gate_y = row.track_y("ref")
        landing = row.landing_y()

        # diode drains: Metal2 up to the gate track, Via1 onto it
        for x in row.drain_columns("ref"):
            _rect(design, "Metal2", x - 100, landing, x + 100, gate_y)
            _via(design, tech, "Metal1", "Metal2", x, gate_y, f"v1_ref_{x}")

        # output drains: Metal2 past the gate track, joined on Metal3
        bar_y, half = _drain_bar(design, tech, row, "out")
        gate_xs = row.gate_pad_x("ref")
        _pin(design, "ref", "Metal1", min(gate_xs) - 130, gate_y - 80, max(gate_xs) + 130, gate_y + 80)

        inner = (x0 - RING_CLEARANCE, min(y0, bar_y - half) - RING_CLEARANCE,
                 x1 + RING_CLEARANCE, max(y1, bar_y + half) + RING_CLEARANCE)
        rings_around(design, tech, self.kind, inner, self.ring_width, row.rail_span(), rail_x(row))
        return flatten(design)

    def subckt(self):
        lines = [f".subckt {self.cell} {' '.join(self.ports)}"]
        lines += self.row.instances("M", "vss" if self.kind == "nmos" else "vdd")
        lines.append(f".ends {self.cell}")
        return "\n".join(lines) + "\n"

    def row_places(self):
        return [(self.row, "M", 0, 0)]

    def drawn_ratio(self):
        """Output width over diode width, as drawn."""
        return self.pattern.count("B") / self.pattern.count("A")
