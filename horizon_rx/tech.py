"""SG13G2 described to laygo2: layers, rule values, placement and routing grids.

Layer numbers come from the kit's KLayout layer properties and rule values
from the rule table that the kit's KLayout DRC deck reads, both under
PDK_ROOT, so a kit update reaches every primitive.  Coordinates are integer
nanometres throughout, and GDS is written with a 1 nm database unit.
"""

import functools
import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

KITS = {"ihp-sg13g2": "ihp-sg13g2"}

MANUFACTURING_GRID = 5

# metal stack, bottom up, with the via above each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


# Largest DC current a cut or a wire may carry, from the SG13G2 Process
# Specification, section Maximum Current Densities, in mA
CUT_CURRENT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
# An rppd unit's current per um of its drawn width, from the same specification's
# section Rppd. A unit's head carries its body's current, so the contact bar
# across the head is held to the same figure.
RPPD_CURRENT_MA_PER_UM = 1.2
# (flat limit below the wide width, nm; wide width; mA per um above it)
WIRE_CURRENT = {
    "Metal1": (0.36, 360, 1.0),
    "Metal2": (0.6, 300, 2.0),
    "Metal3": (0.6, 300, 2.0),
    "Metal4": (0.6, 300, 2.0),
    "Metal5": (0.6, 300, 2.0),
    "TopMetal1": (0.0, 0, 15.0),
}


class TechnologyError(ValueError):
    pass


def wire_current_ma(metal, width):
    """Largest DC current in mA of a wire `width` nm wide on `metal`: a flat limit
    up to the wide width, then a limit in proportion to the width."""
    if metal not in WIRE_CURRENT:
        raise TechnologyError(f"no current limit for '{metal}', metals are {', '.join(WIRE_CURRENT)}")
    if width <= 0:
        raise TechnologyError(f"a wire {width} nm wide carries no current")
    flat, wide, per_um = WIRE_CURRENT[metal]
    if width <= wide:
        return flat
    return max(flat, per_um * width / 1000)


def cut_current_ma(cut):
    if cut not in CUT_CURRENT_MA:
        raise TechnologyError(f"no current limit for '{cut}', cuts are {', '.join(CUT_CURRENT_MA)}")
    return CUT_CURRENT_MA[cut]


def snap(value, grid=MANUFACTURING_GRID, up=True):
    """Round a length in nm onto the manufacturing grid, outward by default."""
    value = int(round(value))
    remainder = value % grid
    if remainder == 0:
        return value
    return value - remainder + (grid if up else 0)


class Technology:
    """Rule values, layers and grids of one kit."""

    def __init__(self, kit="ihp-sg13g2", pdk_root=None):
        if kit not in KITS:
            raise TechnologyError(f"unknown kit '{kit}', known kits: {', '.join(sorted(KITS))}")
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise TechnologyError("PDK_ROOT is not set, so the kit's layer map and rule values cannot be read")
        self.kit = kit
        self.root = Path(root) / KITS[kit]
        klayout = self.root / "libs.tech" / "klayout"
        self.rule_file = klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
        self.layer_file = klayout / "tech" / "sg13g2.lyp"
        for path in (self.rule_file, self.layer_file):
            if not path.is_file():
                raise TechnologyError(f"kit '{kit}' has no {path.name} under {self.root}")
        self.layers = _read_layers(self.layer_file)
        self._um = json.loads(self.rule_file.read_text())["drc_rules"]

    def rule(self, name):
        """A rule value in nm, such as rule('M1_b') for the Metal1 space."""
        try:
            value = self._um[name]
        except KeyError:
            raise TechnologyError(f"rule '{name}' is not in the kit's rule table") from None
        return int(round(value * 1000))

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self.layers:
            raise TechnologyError(f"layer {name}.{purpose} is not in the kit's layer map")
        return self.layers[key]

    # derived pitches

    def gate_pitch(self, length=None):
        """Contacted gate pitch: gate, two Cont-to-gate spaces and a Cont."""
        length = self.rule("Gat_a") if length is None else length
        return snap(length + 2 * self.rule("Cnt_f") + self.rule("Cnt_a"))

    def via_size(self, via):
        return {"Via1": self.rule("V1_a"), "TopVia1": self.rule("TV1_a")}.get(via, self.rule("Vn_a"))

    def enclosure(self, via, metal):
        """(on two opposite sides, on the other two) enclosure of a via cut by a metal.

        V1.c and V1.c1 for Metal1, Vn.c and Vn.c1 for the metals between,
        TV1.c and TV1.d around a TopVia1."""
        if via == "TopVia1":
            value = self.rule("TV1_c") if metal == "Metal5" else self.rule("TV1_d")
            return value, value
        if via == "Via1" and metal == "Metal1":
            return self.rule("V1_c"), self.rule("V1_c1")
        return self.rule("Vn_c"), self.rule("Vn_c1")

    def via_pad(self, via, metal):
        """Smallest landing of one cut: (short side, long side)."""
        narrow, wide = self.enclosure(via, metal)
        size = self.via_size(via)
        return size + 2 * narrow, size + 2 * wide

    def via_space(self, via):
        return {"Via1": self.rule("V1_b"), "TopVia1": self.rule("TV1_b")}.get(via, self.rule("Vn_b"))

    def metal_width(self, metal):
        return {"Metal1": self.rule("M1_a"), "TopMetal1": self.rule("TM1_a")}.get(metal, self.rule("Mn_a"))

    def metal_space(self, metal):
        return {"Metal1": self.rule("M1_b"), "TopMetal1": self.rule("TM1_b")}.get(metal, self.rule("Mn_b"))

    def metal_area(self, metal):
        """Minimum area in nm^2 (M1.d, Mn.d); TopMetal1 has none below its width squared."""
        um2 = {"Metal1": self._um["M1_d"], "TopMetal1": 0.0}.get(metal, self._um["Mn_d"])
        return int(round(um2 * 1e6))

    def track_pitch(self, metal):
        """Routing pitch of a metal with a via landing on any track.

        A pad lies along its track, so the pitch is the wider of the wire and
        the pads' short sides, plus the space, rounded up to the
        manufacturing grid.  For Metal1 this gives 0.39 um, because a Via1
        pad is 0.21 um by 0.29 um."""
        index = METALS.index(metal)
        width = self.metal_width(metal)
        if index + 1 < len(METALS):
            width = max(width, self.via_pad(VIAS[metal], metal)[0])
        if index > 0:
            width = max(width, self.via_pad(VIAS[METALS[index - 1]], metal)[0])
        return snap(width + self.metal_space(metal))


def _read_layers(path):
    layers = {}
    tree = ElementTree.parse(path)
    for properties in tree.getroot().iter("properties"):
        name = properties.findtext("name") or ""
        source = properties.findtext("source") or ""
        if "." not in name:
            continue
        base, _, purpose = name.partition(".")
        numbers = source.split("@")[0].strip()
        if "/" not in numbers:
            continue
        layer, datatype = numbers.split("/", 1)
        try:
            layers[(base, purpose)] = (int(layer), int(datatype))
        except ValueError:
            continue
    return layers


@functools.lru_cache(maxsize=None)
def technology(kit="ihp-sg13g2"):
    return Technology(kit)


# laygo2 grids

def _one_dim(name, pitch, offset=0):
    return OneDimGrid(name=name, scope=[0, pitch], elements=[offset])


def placement_grid(tech, length=None):
    """Placement grid of MOS rows: one column per gate pitch, one nm vertically."""
    pitch = tech.gate_pitch(length)
    return PlacementGrid(name=f"placement_{pitch}", vgrid=_one_dim("pv", pitch), hgrid=_one_dim("ph", MANUFACTURING_GRID))


ROUTING = {
    # metal: direction of its tracks
    "Metal1": "horizontal",
    "Metal2": "vertical",
    "Metal3": "horizontal",
    "Metal4": "vertical",
    "Metal5": "horizontal",
    "TopMetal1": "vertical",
}


def routing_pitch(tech, metal, length=None):
    """Pitch of a routing grid.

    Vertical grids are whole multiples of the gate pitch of the rows they
    serve (the minimum gate length unless `length` says otherwise), so every
    source or drain column of such a row lands on a track.  Horizontal grids
    take the via-landing pitch of their metal."""
    if metal not in ROUTING:
        raise TechnologyError(f"unknown metal '{metal}', metals are {', '.join(METALS)}")
    own = tech.track_pitch(metal)
    if ROUTING[metal] == "vertical":
        gate = tech.gate_pitch(length)
        return gate * -(-own // gate)
    return own


def routing_grid(tech, lower, upper, length=None):
    """A laygo2 routing grid for wires on two adjacent metals, fitted to rows of gate length `length`."""
    for metal in (lower, upper):
        if metal not in METALS:
            raise TechnologyError(f"unknown metal '{metal}', metals are {', '.join(METALS)}")
    if METALS.index(upper) != METALS.index(lower) + 1:
        raise TechnologyError(f"{lower} and {upper} are not adjacent metals")
    if ROUTING[lower] == "vertical":
        vmetal, hmetal = lower, upper
    else:
        vmetal, hmetal = upper, lower
    vpitch, hpitch = routing_pitch(tech, vmetal, length), routing_pitch(tech, hmetal, length)
    via = VIAS[lower]
    vwidth = max(tech.metal_width(vmetal), tech.via_pad(via, vmetal)[0])
    hwidth = max(tech.metal_width(hmetal), tech.via_pad(via, hmetal)[0])
    mapping = lambda value: CircularMapping([value])  # noqa: E731
    layers = lambda metal, purpose: CircularMapping([[metal, purpose]], dtype=object)  # noqa: E731
    from .primitives.via import via_template

    template = via_template(tech, lower, upper)
    return RoutingGrid(
        name=f"route_{lower}_{upper}",
        vgrid=_one_dim("rv", vpitch),
        hgrid=_one_dim("rh", hpitch),
        vwidth=mapping(vwidth),
        hwidth=mapping(hwidth),
        vextension=mapping(vwidth // 2 + 50),
        hextension=mapping(hwidth // 2 + 50),
        vlayer=layers(vmetal, "drawing"),
        hlayer=layers(hmetal, "drawing"),
        pin_vlayer=layers(vmetal, "pin"),
        pin_hlayer=layers(hmetal, "pin"),
        viamap=CircularMappingArray(elements=np.array([[template]], dtype=object), dtype=object),
        xcolor=CircularMapping([None], dtype=object),
        ycolor=CircularMapping([None], dtype=object),
        primary_grid="horizontal",
        vextension0=mapping(vwidth // 2 + 50),
        hextension0=mapping(hwidth // 2 + 50),
    )
