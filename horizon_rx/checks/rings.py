"""Whether the front-end's input pair sits inside closed substrate and n-well rings.

The built GDS is read flat, and the devices and rings are sought inside the
instance's outline from the places file. A ring counts when its diffusion is
one polygon with a hole around the devices, when the Metal1 over that
diffusion is such a loop too, and when contacts run along each of its four
sides. Anything that keeps the check from running makes it fail.
"""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..layout import read_gds
from ..tech import TechnologyError, technology

LAYERS = ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1")

# longest stretch of a ring's side without a contact; the ring primitive spaces its contacts
# about 0.35 um apart
BARE_SIDE = 1000


class RingCheckError(Exception):
    pass


@dataclass
class Ring:
    name: str
    state: str
    inner: db.Box = None

    @property
    def closed(self):
        return self.state == "closed"

    def line(self):
        if self.inner is None:
            return f"{self.name:<9} {self.state}, no box"
        corners = (self.inner.left, self.inner.bottom, self.inner.right, self.inner.top)
        return f"{self.name:<9} {self.state}, box {' '.join(f'{value / 1000:.3f}' for value in corners)} um"


# reading

def read_layers(gds):
    """Every layer of LAYERS as a flat region in nm."""
    try:
        tech = technology()
        numbers = {name: tech.layer(name) for name in LAYERS}
    except TechnologyError as error:
        raise RingCheckError(str(error)) from None
    layout, top = read_gds(gds, RingCheckError)
    scale = layout.dbu * 1000
    regions = {}
    for name in LAYERS:
        number, datatype = numbers[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            raise RingCheckError(f"{Path(gds).name} has no {name} layer ({number}/{datatype})")
        region = db.Region(top.begin_shapes_rec(index))
        if scale != 1:
            region.transform(db.ICplxTrans(scale))
        regions[name] = region.merged()
    return regions


def read_outline(places, instance):
    """The instance's outline box in nm, from the places file."""
    path = Path(places)
    if not path.is_file():
        raise RingCheckError(f"{path} does not exist")
    try:
        table = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise RingCheckError(f"{path.name} cannot be read: {problem}") from None
    if not isinstance(table, dict) or instance not in table:
        raise RingCheckError(f"{path.name} places no instance named {instance}")
    entry = table[instance]
    corners = entry.get("box") if isinstance(entry, dict) else None
    if (not isinstance(corners, list) or len(corners) != 4
            or not all(isinstance(value, int) and not isinstance(value, bool) for value in corners)
            or corners[0] >= corners[2] or corners[1] >= corners[3]):
        raise RingCheckError(f"{path.name} gives {instance} no box of four whole nm (x0, y0, x1, y1)")
    return db.Box(*corners)


# devices

def devices(regions, outline, instance):
    """(NMOS gates, PMOS gates) inside the outline: GatPoly over Activ, in NWell for PMOS."""
    gates = (regions["GatPoly"] & regions["Activ"]).merged().inside(db.Region(outline))
    pmos = gates.inside(regions["NWell"])
    nmos = gates.not_inside(regions["NWell"])
    for label, found in (("NMOS", nmos), ("PMOS", pmos)):
        if found.is_empty():
            raise RingCheckError(f"{instance} holds no {label} gate (GatPoly over Activ"
                                 f"{' in NWell' if label == 'PMOS' else ' outside NWell'})")
    return nmos, pmos


# rings

def _holes(polygon):
    for index in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(index)))


def _enclosing_hole(polygon, targets):
    """The hole of `polygon` that holds every target whole, or None."""
    for hole in _holes(polygon):
        region = db.Region(hole)
        if all(found.inside(region).count() == found.count() for _, found in targets):
            return hole
    return None


def _partial(polygon, targets):
    """(state, hole box) for the hole that holds the most of the targets, or None where no hole holds any."""
    best = None
    for hole in _holes(polygon):
        region = db.Region(hole)
        whole, part, missed = [], [], []
        for label, found in targets:
            inside = found.inside(region).count()
            (whole if inside == found.count() else part if inside else missed).append(label)
        score = 2 * len(whole) + len(part)
        if score and (best is None or score > best[0]):
            state = "encloses " + " and ".join(whole + [f"part of {label}" for label in part])
            if missed:
                state += f" but not {' or '.join(missed)}"
            best = (score, state, hole.bbox())
    return None if best is None else best[1:]


def _bare_stretch(cuts, start, stop, horizontal):
    """Longest part of [start, stop] that no cut covers, along x or along y."""
    spans = sorted((cut.bbox().left, cut.bbox().right) if horizontal else (cut.bbox().bottom, cut.bbox().top)
                   for cut in cuts.each())
    longest, reach = 0, start
    for low, high in spans:
        longest = max(longest, low - reach)
        reach = max(reach, high)
    return max(longest, stop - reach)


def _contact_fault(loop, hole, contacts):
    """What is wrong with the contacts along the loop's four sides, or None."""
    outer, inner = loop.bbox(), hole.bbox()
    cuts = contacts.inside(db.Region(loop))
    sides = (
        ("bottom", db.Box(outer.left, outer.bottom, outer.right, inner.bottom), True),
        ("top", db.Box(outer.left, inner.top, outer.right, outer.top), True),
        ("left", db.Box(outer.left, outer.bottom, inner.left, outer.top), False),
        ("right", db.Box(inner.right, outer.bottom, outer.right, outer.top), False),
    )
    for side, strip, horizontal in sides:
        on_side = cuts.inside(db.Region(strip))
        if on_side.is_empty():
            return f"no contacts on the {side} side"
        start, stop = (strip.left, strip.right) if horizontal else (strip.bottom, strip.top)
        bare = _bare_stretch(on_side, start, stop, horizontal)
        if bare > BARE_SIDE:
            return f"{side} side without contacts for {bare / 1000:.3f} um"
    return None


def find_ring(name, diffusion, metal, contacts, targets):
    """The best ring that `diffusion` draws around the targets, (label, gates) pairs that it must hold.

    States rank from closed down to missing, and the highest found is reported."""
    best = (0, "missing", None)
    for polygon in diffusion.each():
        hole = _enclosing_hole(polygon, targets)
        if hole is None:
            partial = _partial(polygon, targets)
            found = (1, *partial) if partial else (0, "", None)
        else:
            loop = db.Region(polygon)
            over = (metal & loop).merged()
            if over.is_empty():
                found = (2, "no Metal1 over the diffusion", hole.bbox())
            elif not any(_enclosing_hole(piece, targets) is not None for piece in over.each()):
                found = (2, "Metal1 open", hole.bbox())
            else:
                fault = _contact_fault(polygon, hole, contacts.inside(over))
                found = (3, "closed", hole.bbox()) if fault is None else (2, fault, hole.bbox())
        if found[0] > best[0]:
            best = found
    if best[0] == 0 and not diffusion.is_empty():
        around = all(gates.bbox().inside(diffusion.bbox()) for _, gates in targets)
        labels = " and ".join(label for label, _ in targets)
        best = (0, "diffusion open" if around else f"does not enclose {labels}", None)
    return Ring(name, best[1], best[2])


def check(gds, places, instance="input"):
    """The substrate ring around both devices of the pair and the n-well ring around M2."""
    regions = read_layers(gds)
    outline = read_outline(places, instance)
    nmos, pmos = devices(regions, outline, instance)
    clip = db.Region(outline)
    activ, implant, well = regions["Activ"], regions["pSD"], regions["NWell"]
    metal, contacts = regions["Metal1"] & clip, regions["Cont"] & clip
    ptap = ((activ & implant) - well) & clip
    ntap = ((activ & well) - implant) & clip
    return [
        find_ring("substrate", ptap.merged(), metal, contacts, (("M1", nmos), ("M2", pmos))),
        find_ring("nwell", ntap.merged(), metal, contacts, (("M2", pmos),)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.checks.rings",
                                     description="Substrate and n-well rings around the input pair of a built tia.")
    parser.add_argument("gds", help="GDS of the built tia")
    parser.add_argument("places", help="JSON of each instance's cell, mirror and outline box in nm")
    parser.add_argument("--instance", default="input", help="the instance of the input pair (default input)")
    arguments = parser.parse_args(argv)
    try:
        rings = check(arguments.gds, arguments.places, arguments.instance)
    except RingCheckError as error:
        print(f"ring check cannot run: {error}", file=sys.stderr)
        return 2
    for ring in rings:
        print(ring.line())
    return 0 if all(ring.closed for ring in rings) else 1


if __name__ == "__main__":
    sys.exit(main())
