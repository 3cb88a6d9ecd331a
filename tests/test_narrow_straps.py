"""Strapped inverters and the supply mesh at narrow fingers keep y apart from both rails."""

import klayout.db as db
import pytest

from horizon_rx.layout import write_gds
from horizon_rx.primitives.composite import Inverter
from horizon_rx.primitives.mesh import SupplyMesh
from horizon_rx.primitives.mos import MAX_FINGER_NM
from horizon_rx.tech import MANUFACTURING_GRID

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def net_on_metals(gds, tech, layer, pin):
    """Every metal shape joined to the pin box on `layer` through the metals and their cuts,
    read from the written GDS, as {metal: region}."""
    shapes = {name: gds.region(*tech.layer(name)).merged() for name in METALS + CUTS}
    found = {name: db.Region() for name in METALS}
    found[layer] = shapes[layer].interacting(db.Region(pin))
    while True:
        before = sum(region.count() for region in found.values())
        for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
            found[upper] += shapes[upper].interacting(shapes[cut].interacting(found[lower]))
            found[lower] += shapes[lower].interacting(shapes[cut].interacting(found[upper]))
        found = {name: region.merged() for name, region in found.items()}
        if sum(region.count() for region in found.values()) == before:
            return found


def rails_touched(cell, tech, tmp_path, read_gds):
    """The supply pins that the metal of the cell's y pin reaches."""
    path = tmp_path / f"{cell.cell}.gds"
    write_gds(cell.drawing, tech, cell.cell, path)
    gds = read_gds(path)
    layer, pin = cell.drawing.pins["y"]
    output = net_on_metals(gds, tech, layer, pin)
    touched = []
    for rail in ("vdd", "vss"):
        rail_layer, rail_pin = cell.drawing.pins[rail]
        if not output[rail_layer].interacting(db.Region(rail_pin)).is_empty():
            touched.append(rail)
    return touched


# strapped Inverter: width_n, fingers_n, width_p, fingers_p, rail_width
@pytest.mark.parametrize("width_n, fingers_n, width_p, fingers_p, rail_width", [
    # the random draw that found the short to vdd
    (4370, 8, 645, 8, None),
    # narrow PMOS fingers, which shorted y to vdd
    (4000, 2, 300, 2, None), (4000, 8, 300, 8, None),
    (4000, 2, 500, 2, None), (4000, 8, 500, 8, None),
    (4000, 2, 645, 2, None), (4000, 8, 645, 8, None),
    (4000, 2, 800, 2, None), (4000, 8, 800, 8, None),
    (4000, 2, 820, 2, None), (4000, 8, 820, 8, None),
    # narrow NMOS fingers, which shorted y to vss
    (300, 2, 3375, 2, None), (300, 8, 3375, 8, None),
    (500, 2, 3375, 2, None), (500, 8, 3375, 8, None),
    (800, 2, 3375, 2, None), (800, 8, 3375, 8, None),
    # both narrow, and on the front-end's wide rail
    (300, 2, 300, 2, None), (300, 8, 820, 8, 1110), (800, 2, 500, 2, 1110),
    # 0.99 um, the narrowest finger that kept clear before, and the front-end's input stage
    (990, 2, 990, 2, None), (990, 8, 990, 8, 1110), (4000, 8, 3375, 8, 1110),
])
def test_strapped_inverter_keeps_y_off_the_rails(tech, tmp_path, read_gds, width_n, fingers_n, width_p, fingers_p,
                                                 rail_width):
    cell = Inverter(tech, width_n, fingers_n, width_p, fingers_p, straps=True, rail_width=rail_width)
    assert rails_touched(cell, tech, tmp_path, read_gds) == []


# SupplyMesh: width_n, width_p, count
@pytest.mark.parametrize("width_n, width_p, count", [
    # the mesh that shorted y to both rails
    (500, 600, 2),
    # the narrowest fingers, and the small mesh cell already signed off
    (300, 300, 1), (1000, 2000, 1),
])
def test_supply_mesh_keeps_y_off_the_rails(tech, tmp_path, read_gds, width_n, width_p, count):
    cell = SupplyMesh(tech, width_n, 2, width_p, 2, count=count)
    assert rails_touched(cell, tech, tmp_path, read_gds) == []


# every finger width the constructors accept, on the 5 nm grid up to 2 um and in 0.1 um steps beyond
WIDTHS = list(range(300, 2000, MANUFACTURING_GRID)) + list(range(2000, MAX_FINGER_NM + 1, 100))


@pytest.mark.parametrize("rail_width", [None, 1110])
def test_output_keeps_the_metal2_space_to_both_rails_at_every_width(tech, rail_width):
    space = tech.metal_space("Metal2")
    misses = []
    for width in WIDTHS:
        drawing = Inverter(tech, width, 2, width, 2, straps=True, rail_width=rail_width).drawing
        metal2 = drawing.region("Metal2")
        output = metal2.interacting(db.Region(drawing.pins["y"][1]))
        for rail in ("vdd", "vss"):
            if not output.sized(space - 1).interacting(db.Region(drawing.pins[rail][1])).is_empty():
                misses.append((width, rail))
    assert misses == []
