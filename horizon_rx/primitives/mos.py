"""MOS rows of sg13_lv_nmos and sg13_lv_pmos fingers, drawn from the layout rules.

A row is a line of gates on the contacted gate pitch, with a source or drain
column between every two gates.  Columns on the rail net run their Metal1
into a rail beside the row.  Every other column carries one Via1 and a
Metal2 stub that the composing cell routes.  Gates are contacted on poly
pads under Metal1 tracks on the far side from the rail, one track for each
gate net, so fingers of different devices can alternate in one row.  Dummy
gates (net None) run into the rail and are contacted there, so a dummy
finger has every terminal on the rail net and LVS drops it.

The row is drawn for NMOS with the rail below.  A PMOS row is the same
drawing mirrored about y = 0 (rail above), with pSD over it; its NWell
belongs to the n-well ring around it.
"""

from ..layout import Drawing, LayoutError, Primitive, check_count, check_name, check_size
from ..tech import MANUFACTURING_GRID, snap

# Fingers wider than this are refused, because the kit's PMOS model gives a
# current density about 40 times too low for a single 50 um finger.
MAX_FINGER_NM = 10_000

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def um(nm):
    """A length in nm as a SPICE value in um, shortest exact form."""
    return f"{nm / 1000:g}u"


def check_kind(kind):
    if not isinstance(kind, str) or kind not in DEVICES:
        raise LayoutError(f"unknown device type {kind!r}, types are {', '.join(DEVICES)}")


def check_finger(tech, width, what="finger width"):
    """A finger holds at least one contact and is at most MAX_FINGER_NM wide."""
    check_size(what, width)
    minimum = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    if width < minimum:
        raise LayoutError(f"{what} {width} nm is under {minimum} nm, the narrowest finger that holds a contact (Cnt.a, Cnt.c)")
    if width > MAX_FINGER_NM:
        raise LayoutError(f"{what} {width} nm is over {MAX_FINGER_NM} nm, the library's widest finger, so use more fingers")


def check_length(tech, length, what="gate length"):
    if not isinstance(length, int) or isinstance(length, bool):
        raise LayoutError(f"{what} must be a whole number of nm, not {length!r}")
    if length < tech.rule("Gat_a"):
        raise LayoutError(f"{what} {length} nm is under the {tech.rule('Gat_a')} nm minimum (Gat.a)")
    if length % (2 * MANUFACTURING_GRID):
        # half a gate and half a gate pitch must both stay on the 5 nm grid
        raise LayoutError(f"{what} {length} nm is not a multiple of 10 nm, so half a gate would leave the 5 nm grid")


class RowGeometry:
    """Vertical positions of a row drawn with the rail below, in nm.

    With straps, every column is a Metal1 strip as wide as a Via1 landing with
    Via1 cuts along it under a Metal2 strip, so a column carries its current on
    both metals, and the rail is Metal1 and Metal2 joined by cuts. A drain strap
    keeps a drain column's Metal2 and cuts to its gate-side end, where the drain
    wire lands, so the drain couples less to the source columns beside it and
    its Metal1 carries the current of the rest of the column."""

    def __init__(self, tech, width, tracks, straps=False, rail_width=None, drain_strap=None):
        self.tech = tech
        rule = tech.rule
        self.cont, self.cont_space = rule("Cnt_a"), rule("Cnt_b")
        self.activ_enclosure = rule("Cnt_c")
        self.end_enclosure = rule("M1_c1")
        self.m1_space = rule("M1_b")
        self.contacts = (width - 2 * self.activ_enclosure + self.cont_space) // (self.cont + self.cont_space)
        span = self.contacts * self.cont + (self.contacts - 1) * self.cont_space
        self.first_contact = snap((width - span) // 2, up=False)
        self.contact_span = span
        self.width = width
        strip_bottom = self.first_contact - self.end_enclosure
        strip_top = self.first_contact + span + self.end_enclosure
        self.strip = (strip_bottom, strip_top)
        via_pad_short, via_pad_long = tech.via_pad("Via1", "Metal1")
        area = tech.metal_area("Metal1")
        if self.cont * (strip_top - strip_bottom) < area:
            # one contact's strip and a bare Via1 landing stay under M1.d together,
            # so the landing grows along the column to the area by itself
            via_pad_long = max(via_pad_long, snap(-(-area // via_pad_short), 2 * MANUFACTURING_GRID))
        self.via_pad = (via_pad_short, via_pad_long)
        middle = snap(width // 2, up=False)
        self.via_center = middle
        self.drain_strip = (min(strip_bottom, middle - via_pad_long // 2), max(strip_top, middle + via_pad_long // 2))
        self.straps = straps
        rail_space = self.m1_space
        if straps:
            self._straps(tech, strip_bottom, strip_top, middle)
            self._drain_straps(tech, drain_strap)
            # a rail wider than 0.3 um keeps the wide-line spaces (M1.e, Mn.e) from the columns
            rail_space = max(rule("M1_e"), rule("Mn_e"), rule("Mn_b"))
        # rail below the row: Metal1 space to drain strips, Cnt.e for the dummy gate contacts
        self.rail_height = self.cont + 2 * self.end_enclosure if rail_width is None else rail_width
        gate_to_activ = rule("Cnt_e")
        self.rail_top = snap(min(self.drain_strip[0] - rail_space, -(gate_to_activ + self.end_enclosure) - 30), up=False)
        self.rail_bottom = self.rail_top - self.rail_height
        # gate tracks above: Metal1 space to drain strips, Cnt.e to Activ, poly pads Gat.d clear of Activ
        self.track_pitch = tech.track_pitch("Metal1")
        pad = self.cont + 2 * rule("Cnt_d")
        self.gate_pad = pad
        first = max(self.drain_strip[1] + self.m1_space + (via_pad_short - self.cont) // 2,
                    width + gate_to_activ + 30, width + rule("Gat_d") + (pad - self.cont) // 2 + 30)
        self.track_bottoms = [snap(first) + i * self.track_pitch for i in range(tracks)]
        self.endcap = rule("Gat_c")

    def _straps(self, tech, strip_bottom, strip_top, middle):
        """Cuts along a strapped column: as many Via1 as its Metal1 strip holds, at least one."""
        cut, space = tech.via_size("Via1"), tech.via_space("Via1")
        end = tech.enclosure("Via1", "Metal1")[1]
        # a lone drain strip meets the Metal1 area rule by itself
        least = max(cut + 2 * end, snap(-(-tech.metal_area("Metal1") // (cut + 2 * tech.enclosure("Via1", "Metal1")[0])),
                                        2 * MANUFACTURING_GRID))
        if strip_top - strip_bottom < least:
            strip_bottom = snap(middle - least // 2, up=False)
            strip_top = strip_bottom + least
        count = (strip_top - strip_bottom - 2 * end + space) // (cut + space)
        span = count * cut + (count - 1) * space
        first = snap(strip_bottom + (strip_top - strip_bottom - span) // 2, up=False)
        self.strap_cuts = [first + k * (cut + space) for k in range(count)]
        self.strap_width = max(cut + 2 * tech.enclosure("Via1", "Metal2")[0], tech.metal_width("Metal2"))
        self.strap_metal1 = snap(cut + 2 * tech.enclosure("Via1", "Metal1")[0])
        self.strap_span = (first - end, first + span + end)
        self.strip = (min(strip_bottom, self.strap_span[0]), max(strip_top, self.strap_span[1]))
        self.drain_strip = self.strip

    def _drain_straps(self, tech, length):
        """The part of a drain column that carries Metal2: the whole strap, or only the
        `length` nm at its gate-side end with the cuts inside it."""
        if length is None:
            self.drain_span, self.drain_cuts = self.strap_span, self.strap_cuts
            return
        end = tech.enclosure("Via1", "Metal2")[1]
        top = self.strap_span[1]
        self.drain_span = (top - length, top)
        self.drain_cuts = [y for y in self.strap_cuts if y - end >= top - length]

    def track_center(self, index):
        return self.track_bottoms[index] + self.cont // 2

    @property
    def top(self):
        """Highest drawn point above the row."""
        if self.track_bottoms:
            return self.track_bottoms[-1] + self.cont // 2 + self.gate_pad // 2
        return self.width + self.endcap


class MosRow(Primitive):
    """One row of fingers.

    gates: gate net of each finger, None for a dummy.
    columns: net of each source or drain column, one more than gates.
    rail: the net of the rail; its columns and the dummies join it.
    """

    def __init__(self, tech, kind, width, length, gates, columns, rail, body=None, name="mosrow", straps=False,
                 rail_width=None, drain_strap=None):
        super().__init__(tech)
        check_kind(kind)
        check_finger(tech, width)
        check_length(tech, length)
        if not isinstance(gates, (list, tuple)) or not isinstance(columns, (list, tuple)):
            raise LayoutError("gates and columns must be lists of nets")
        if not gates:
            raise LayoutError("a row needs at least one finger")
        if len(columns) != len(gates) + 1:
            raise LayoutError("a row needs one more source or drain column than gates")
        for net in columns:
            check_name("column net", net)
        for net in gates:
            check_name("gate net", net, optional=True)
        check_name("rail", rail)
        check_name("body", body, optional=True)
        check_name("name", name)
        check_straps(tech, straps, rail_width, drain_strap)
        self.straps, self.rail_width, self.drain_strap = straps, rail_width, drain_strap
        self.kind, self.width, self.length = kind, width, length
        self.gates, self.columns, self.rail = list(gates), list(columns), rail
        self.body = body or rail
        self.cell = name
        self.pitch = tech.gate_pitch(length)
        self.track_nets = []
        for net in self.gates:
            if net is not None and net not in self.track_nets:
                self.track_nets.append(net)
        self.geometry = RowGeometry(tech, width, len(self.track_nets), straps, rail_width, drain_strap)
        if drain_strap is not None:
            whole = self.geometry.strap_span[1] - self.geometry.strap_span[0]
            if drain_strap >= whole:
                raise LayoutError(f"drain_strap {drain_strap} nm is not shorter than the {whole} nm column of a "
                                  f"{width} nm finger, so leave it out")
        self.drain_nets = []
        for net in self.columns:
            if net != rail and net not in self.drain_nets:
                self.drain_nets.append(net)
        for index, net in enumerate(self.gates):
            if net is None and (self.columns[index] != rail or self.columns[index + 1] != rail):
                raise LayoutError(f"dummy finger {index} must sit between two rail columns")

    # x positions
    def column_x(self, index):
        return index * self.pitch

    def gate_x(self, index):
        return index * self.pitch + self.pitch // 2

    @property
    def activ_extension(self):
        return self.geometry.cont // 2 + self.geometry.activ_enclosure

    def draw(self):
        g = self.geometry
        tech = self.tech
        d = Drawing()
        count = len(self.gates)
        left, right = -self.activ_extension, self.column_x(count) + self.activ_extension
        d.rect("Activ", left, 0, right, self.width)
        half_cont = g.cont // 2

        # source and drain columns
        for index, net in enumerate(self.columns):
            x = self.column_x(index)
            for k in range(g.contacts):
                y = g.first_contact + k * (g.cont + g.cont_space)
                d.rect("Cont", x - half_cont, y, x + half_cont, y + g.cont)
            if self.straps:
                self._strap(d, x, net == self.rail)
            elif net == self.rail:
                d.rect("Metal1", x - half_cont, g.rail_top - 5, x + half_cont, g.strip[1])
            else:
                d.rect("Metal1", x - half_cont, g.strip[0], x + half_cont, g.strip[1])
                short, long = g.via_pad
                d.rect("Metal1", x - short // 2, g.via_center - long // 2, x + short // 2, g.via_center + long // 2)
                cut = tech.via_size("Via1")
                d.rect("Via1", x - cut // 2, g.via_center - cut // 2, x + cut // 2, g.via_center + cut // 2)
                m2_short, m2_long = tech.via_pad("Via1", "Metal2")
                m2_short = max(m2_short, tech.metal_width("Metal2"))
                d.rect("Metal2", x - m2_short // 2, g.via_center - m2_long // 2, x + m2_short // 2, g.via_center + m2_long // 2)

        # rail
        d.rect("Metal1", left - 100, g.rail_bottom, right + 100, g.rail_top)
        if self.straps:
            # Metal2 stops at the diffusion's ends, so a wire beside the row passes the rail
            rail = d.rect("Metal2", left, g.rail_bottom, right, g.rail_top)
            self._rail_cuts(d, left, right)
            d.pin(self.rail, "Metal2", rail)
        else:
            d.pin(self.rail, "Metal1", d.rects[-1][1])

        # gates
        half_gate = self.length // 2
        pad = g.gate_pad
        for index, net in enumerate(self.gates):
            x = self.gate_x(index)
            if net is None:
                center = g.rail_top - g.end_enclosure - half_cont
                d.rect("GatPoly", x - half_gate, center - pad // 2, x + half_gate, self.width + g.endcap)
            else:
                center = g.track_center(self.track_nets.index(net))
                d.rect("GatPoly", x - half_gate, -g.endcap, x + half_gate, center)
            d.rect("GatPoly", x - pad // 2, center - pad // 2, x + pad // 2, center + pad // 2)
            d.rect("Cont", x - half_cont, center - half_cont, x + half_cont, center + half_cont)

        # gate tracks over the pads
        for track, net in enumerate(self.track_nets):
            xs = [self.gate_x(i) for i, gate in enumerate(self.gates) if gate == net]
            bottom = g.track_bottoms[track]
            shape = d.rect("Metal1", min(xs) - half_cont - g.end_enclosure, bottom,
                           max(xs) + half_cont + g.end_enclosure, bottom + g.cont)
            d.pin(net, "Metal1", shape)

        # drain stubs as pins on Metal2
        for net in self.drain_nets:
            index = self.columns.index(net)
            x = self.column_x(index)
            for layer, shape in reversed(d.rects):
                if layer == "Metal2" and shape.center().x == x:
                    d.pin(net, "Metal2", shape)
                    break

        if self.kind == "pmos":
            mirrored = Drawing()
            mirrored.extend(d, mirror_y=True, prefix="")
            # pSD.i: 0.30 um around the PFET gate, wider than pSD.c around the diffusion
            margin = max(tech.rule("pSD_c"), tech.rule("pSD_i"))
            mirrored.rect("pSD", left - margin, -self.width - margin, right + margin, margin)
            return mirrored
        return d

    def _strap(self, d, x, on_rail):
        """A strapped column at x: Metal1 along it, and Metal2 along it or along the drain's
        strap, joined by the cuts under the Metal2."""
        g, tech = self.geometry, self.tech
        half1, half2 = g.strap_metal1 // 2, g.strap_width // 2
        bottom = g.rail_top - 5 if on_rail else g.strip[0]
        d.rect("Metal1", x - half1, bottom, x + half1, g.strip[1])
        if on_rail:
            d.rect("Metal2", x - half2, g.rail_top - 5, x + half2, g.strap_span[1])
        else:
            d.rect("Metal2", x - half2, g.drain_span[0], x + half2, g.drain_span[1])
        cut = tech.via_size("Via1")
        for y in (g.strap_cuts if on_rail else g.drain_cuts):
            d.rect("Via1", x - cut // 2, y, x + cut // 2, y + cut)

    def _rail_cuts(self, d, x0, x1):
        """Via1 cuts over the whole rail, clear of the dummy gates' contacts under it."""
        g, tech = self.geometry, self.tech
        cut, space = tech.via_size("Via1"), tech.via_space("Via1")
        enclosure = max(max(tech.enclosure("Via1", "Metal1")), max(tech.enclosure("Via1", "Metal2")))
        # three rows at most, so V1.b1 never binds along the rail
        rows = min(3, (g.rail_height - 2 * enclosure + space) // (cut + space))
        if rows < 1:
            return
        span = rows * cut + (rows - 1) * space
        y0 = snap(g.rail_bottom + (g.rail_height - span) // 2, up=False)
        keep_out = [self.gate_x(i) for i, gate in enumerate(self.gates) if gate is None]
        clearance = g.gate_pad // 2 + tech.rule("V1_b") + cut // 2
        x = x0 + enclosure
        while x + cut <= x1 - enclosure:
            centre = x + cut // 2
            if all(abs(centre - gate) >= clearance for gate in keep_out):
                for k in range(rows):
                    y = y0 + k * (cut + space)
                    d.rect("Via1", x, y, x + cut, y + cut)
                x += cut + space
            else:
                x += MANUFACTURING_GRID

    # positions after the PMOS mirror, so composers need not care
    def _y(self, value):
        return -value if self.kind == "pmos" else value

    def track_y(self, net):
        return self._y(self.geometry.track_center(self.track_nets.index(net)))

    def rail_span(self):
        g = self.geometry
        ys = sorted((self._y(g.rail_bottom), self._y(g.rail_top)))
        return ys[0], ys[1]

    def via_y(self):
        return self._y(self.geometry.via_center)

    def landing_y(self):
        """Where a drain wire starts on a drain column: its Via1 stub, or the foot of a
        short drain strap."""
        if self.drain_strap is None:
            return self.via_y()
        return self._y(self.geometry.drain_span[0])

    def drain_columns(self, net):
        return [self.column_x(i) for i, column in enumerate(self.columns) if column == net]

    def gate_pad_x(self, net):
        return [self.gate_x(i) for i, gate in enumerate(self.gates) if gate == net]

    def x_span(self):
        return -self.activ_extension, self.column_x(len(self.gates)) + self.activ_extension

    def _groups(self):
        """{(gate, (net, net)): [finger index, ...]} of the real devices, in netlist order."""
        groups = {}
        for index, gate in enumerate(self.gates):
            if gate is None:
                continue
            pair = tuple(sorted((self.columns[index], self.columns[index + 1])))
            groups.setdefault((gate, pair), []).append(index)
        return groups

    def terminals(self, prefix):
        """Where each real device's drain and source current enters the wiring: the
        contact strip of every column beside one of its fingers, in the row's own
        coordinates, with the count of its fingers that the column serves."""
        g = self.geometry
        half = g.cont // 2
        y0, y1 = sorted((self._y(g.first_contact), self._y(g.first_contact + g.contact_span)))
        found = []
        for number, ((gate, (a, b)), fingers) in enumerate(self._groups().items()):
            drain, source = (a, b) if b == self.rail else (b, a)
            served = {}
            for index in fingers:
                for column in (index, index + 1):
                    served[column] = served.get(column, 0) + 1
            for column, count in sorted(served.items()):
                net = self.columns[column]
                x = self.column_x(column)
                found.append({"device": f"X{prefix}{number}", "terminal": "s" if net == source else "d", "net": net,
                              "fingers": count, "of": len(fingers), "box": [x - half, y0, x + half, y1]})
        return found

    def instances(self, prefix, body):
        """SPICE lines of the row's real devices, one per gate net and column pair."""
        groups = {key: len(fingers) for key, fingers in self._groups().items()}
        lines = []
        for number, ((gate, (a, b)), fingers) in enumerate(groups.items()):
            drain, source = (a, b) if b == self.rail else (b, a)
            lines.append(f"X{prefix}{number} {drain} {gate} {source} {body} {DEVICES[self.kind]} "
                         f"w={um(self.width * fingers)} l={um(self.length)} ng={fingers} m=1")
        return lines


def check_straps(tech, straps, rail_width, drain_strap=None):
    if not isinstance(straps, bool):
        raise LayoutError(f"straps must be True or False, not {straps!r}")
    if drain_strap is not None:
        if not straps:
            raise LayoutError("drain_strap shortens the Metal2 of strapped drain columns, so it needs straps=True")
        check_size("drain_strap", drain_strap)
        least = least_drain_strap(tech)
        if drain_strap < least:
            raise LayoutError(f"drain_strap {drain_strap} nm is under {least} nm, the Metal2 that meets the area "
                              "rule alone and holds a Via1 cut (Mn.d, Vn.c1)")
    if rail_width is None:
        return
    check_size("rail_width", rail_width)
    least = tech.rule("Cnt_a") + 2 * tech.rule("M1_c1")
    if rail_width < least:
        raise LayoutError(f"rail_width {rail_width} nm is under {least} nm, the Metal1 that holds a dummy gate's "
                          "contact (Cnt.a, M1.c1)")


def least_drain_strap(tech):
    """The shortest drain strap: a Metal2 strip of the strap's width over the area rule, with room for a cut."""
    cut, space = tech.via_size("Via1"), tech.via_space("Via1")
    width = max(cut + 2 * tech.enclosure("Via1", "Metal2")[0], tech.metal_width("Metal2"))
    area = snap(-(-tech.metal_area("Metal2") // width), 2 * MANUFACTURING_GRID)
    return max(area, cut + space + cut + 2 * tech.enclosure("Via1", "Metal2")[1])


def single_device(tech, kind, width, fingers, length, drain="d", gate="g", source="s", dummies=True):
    """A row of one device, with a dummy finger at each end unless `dummies` is False."""
    check_count("fingers", fingers, 1, "a device needs at least one finger")
    if fingers % 2:
        # the row must end on source columns, beside a dummy or at the row's end
        raise LayoutError(f"fingers {fingers} is odd and ends on a drain column beside the dummy, so use an even count")
    gates = [gate] * fingers
    columns = [source]
    for index in range(fingers):
        columns.append(drain if index % 2 == 0 else source)
    if dummies:
        gates = [None] + gates + [None]
        columns = [source] + columns + [source]
    return gates, columns
