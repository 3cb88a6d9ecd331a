"""Small input pairs in their rings, drawn with klayout.db for the ring check's tests.

M1 is one NMOS gate in the substrate ring, and M2 one PMOS gate inside an
n-well ring that sits within it, as the Inverter primitive draws them. Each
ring is a subcell of the top, placed in the order asked, and a plan may
break one ring with a slit, take contacts off a side, or shrink the
substrate ring to M1 alone.
"""

import json
from dataclasses import dataclass

import klayout.db as db

GRID = 5
RING_WIDTH = 300
CONTACT = 160
CONTACT_PITCH = 400

# devices, in nm
NMOS_ACTIV = db.Box(0, 0, 1200, 1000)
NMOS_GATE = db.Box(535, -200, 665, 1200)
PMOS_ACTIV = db.Box(0, 3000, 1200, 4000)
PMOS_GATE = db.Box(535, 2800, 665, 4200)
PMOS_IMPLANT = db.Box(-200, 2800, 1400, 4200)

# inner boxes of the rings; the substrate ring clears the n-well by 600 nm
NWELL_INNER = db.Box(-600, 2400, 1800, 4600)
WELL_MARGIN = 240
SUBSTRATE_INNER = db.Box(-1800, -600, 3000, 5800)
# around M1 alone, and clear of the n-well below M2
M1_INNER = db.Box(-600, -600, 1800, 1300)
IMPLANT_MARGIN = 100

SIDES = ("bottom", "top", "left", "right")


@dataclass
class Plan:
    """What to draw. gap and bare name (ring, side); rings lists the rings in the order drawn."""

    rings: tuple = ("substrate", "nwell")
    gap: tuple = None
    gap_layers: tuple = ("Activ", "Metal1")
    bare: tuple = None
    bare_corners: bool = False
    substrate_around: str = "pair"


def _grid(value):
    return int(round(value / GRID)) * GRID


def _spread(start, stop):
    count = max(1, (stop - start) // CONTACT_PITCH)
    return [_grid(start + (stop - start) * index / count) for index in range(count + 1)]


def contact_centres(outer):
    """(side, x, y) of contacts on the centre line of each side, corners on both of their sides."""
    half = RING_WIDTH // 2
    left, right = outer.left + half, outer.right - half
    bottom, top = outer.bottom + half, outer.top - half
    centres = []
    for x in _spread(left, right):
        centres += [("bottom", x, bottom), ("top", x, top)]
    for y in _spread(bottom, top):
        centres += [("left", left, y), ("right", right, y)]
    return centres


def slit(inner, outer, side):
    """A cut of one grid step across the middle of a side."""
    middle_x, middle_y = _grid(inner.center().x), _grid(inner.center().y)
    if side == "bottom":
        return db.Box(middle_x, outer.bottom, middle_x + GRID, inner.bottom)
    if side == "top":
        return db.Box(middle_x, inner.top, middle_x + GRID, outer.top)
    if side == "left":
        return db.Box(outer.left, middle_y, inner.left, middle_y + GRID)
    return db.Box(inner.right, middle_y, outer.right, middle_y + GRID)


def draw_ring(layout, tech, kind, inner, plan):
    cell = layout.create_cell(f"ring_{kind}")
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    band = db.Region(outer) - db.Region(inner)
    cut = db.Region()
    if plan.gap and plan.gap[0] == kind:
        cut = db.Region(slit(inner, outer, plan.gap[1]))

    def layer(name):
        return layout.layer(*tech.layer(name))

    for name in ("Activ", "Metal1"):
        shapes = band - cut if name in plan.gap_layers else band
        cell.shapes(layer(name)).insert(shapes)

    if kind == "substrate":
        implant = db.Region(outer.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN)) - db.Region(
            inner.enlarged(-IMPLANT_MARGIN, -IMPLANT_MARGIN))
        cell.shapes(layer("pSD")).insert(implant)
    else:
        cell.shapes(layer("NWell")).insert(outer.enlarged(WELL_MARGIN, WELL_MARGIN))

    # contacts, less those on a bare side, or across the slit
    centres = contact_centres(outer)
    bare = {(x, y) for side, x, y in centres if plan.bare and plan.bare[0] == kind and side == plan.bare[1]}
    if plan.bare and not plan.bare_corners:
        corners = {(x, y) for side, x, y in centres if side in ("bottom", "top")}
        corners &= {(x, y) for side, x, y in centres if side in ("left", "right")}
        bare -= corners
    half = CONTACT // 2
    for x, y in sorted({(x, y) for _, x, y in centres} - bare):
        contact = db.Box(x - half, y - half, x + half, y + half)
        if not cut.interacting(db.Region(contact)).is_empty():
            continue
        cell.shapes(layer("Cont")).insert(contact)
    return cell


def draw(tech, plan):
    """The layout with one top cell, `pair`."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")

    def layer(name):
        return layout.layer(*tech.layer(name))

    top.shapes(layer("Activ")).insert(NMOS_ACTIV)
    top.shapes(layer("Activ")).insert(PMOS_ACTIV)
    top.shapes(layer("pSD")).insert(PMOS_IMPLANT)
    for gate in (NMOS_GATE, PMOS_GATE):
        top.shapes(layer("GatPoly")).insert(gate)
    # M2's NWell stands on its own where its ring is left out
    top.shapes(layer("NWell")).insert(NWELL_INNER)

    inners = {"substrate": SUBSTRATE_INNER if plan.substrate_around == "pair" else M1_INNER, "nwell": NWELL_INNER}
    for kind in plan.rings:
        cell = draw_ring(layout, tech, kind, inners[kind], plan)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return layout


def write(folder, tech, plan=None, instance="input"):
    """Write pair.gds and pair_places.json into folder; returns both paths."""
    plan = plan or Plan()
    layout = draw(tech, plan)
    top = layout.top_cell()
    gds, places = folder / "pair.gds", folder / "pair_places.json"
    layout.write(str(gds))
    outline = top.bbox().enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN)
    entry = {"cell": "pair", "mirror": False, "tier": 1,
             "box": [outline.left, outline.bottom, outline.right, outline.top]}
    places.write_text(json.dumps({instance: entry}, indent=1) + "\n")
    return gds, places


def inner_box(plan, kind):
    """The inner box that `draw` gives a ring, for comparing with what the check reports."""
    if kind == "nwell":
        return NWELL_INNER
    return SUBSTRATE_INNER if plan.substrate_around == "pair" else M1_INNER
