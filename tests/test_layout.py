"""GDS writer, grid check, flattening and laygo2 templates."""

import klayout.db as db
import numpy as np
import pytest
from laygo2.object.physical import Rect
from laygo2.object.template import UserDefinedTemplate

from horizon_rx.layout import Drawing, LayoutError, as_template, flatten, new_design, write_gds
from horizon_rx.primitives.rings import Ring
from horizon_rx.primitives.via import PinShape, ViaStack
from horizon_rx.tech import TechnologyError, placement_grid, routing_grid


def design_of(*elements):
    design = new_design("probe")
    for element in elements:
        design.append(element)
    return design


# GDS writer

@pytest.mark.parametrize("metal, number", [("Metal1", 8), ("Metal2", 10), ("TopMetal1", 126)])
def test_rectangle_lands_on_its_layer_and_datatype(tech, tmp_path, read_gds, metal, number):
    drawing = Drawing()
    shape = drawing.rect(metal, 0, 0, 2000, 1000)
    drawing.pin("out", metal, shape)
    path = tmp_path / "probe.gds"
    write_gds(drawing, tech, "probe", path)

    gds = read_gds(path)
    assert gds.cell.name == "probe"
    assert gds.layers() == {(number, 0), (number, 2), (number, 25), (189, 0)}
    for datatype in (0, 2):
        assert [polygon.bbox() for polygon in gds.region(number, datatype).each()] == [db.Box(0, 0, 2000, 1000)]
    assert gds.texts(number, 25) == {"out": db.Point(1000, 500)}
    assert gds.region(189).bbox() == db.Box(0, 0, 2000, 1000)


def test_touching_rectangles_are_written_merged(tech, tmp_path, read_gds):
    drawing = Drawing()
    drawing.rect("Metal1", 0, 0, 1000, 200)
    drawing.rect("Metal1", 1000, 0, 2000, 200)
    write_gds(drawing, tech, "probe", tmp_path / "probe.gds", boundary=False)
    region = read_gds(tmp_path / "probe.gds").region(8)
    assert region.count() == 1
    assert region.area() == 2000 * 200


@pytest.mark.parametrize("corners", [(0, 0, 103, 200), (2, 0, 100, 200), (0, 0, 100, 199), (-7, -10, 100, 200)])
def test_off_grid_coordinate_is_refused(corners):
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        Drawing().rect("Metal1", *corners)


def test_off_grid_laygo2_rect_is_refused():
    design = design_of(Rect(xy=np.array([[0, 0], [1003, 200]]), layer=["Metal1", "drawing"]))
    with pytest.raises(LayoutError, match="1003 nm is off the 5 nm grid"):
        flatten(design)


def test_empty_rectangle_is_refused():
    with pytest.raises(LayoutError, match="empty rectangle on Metal1"):
        Drawing().rect("Metal1", 0, 0, 0, 200)


def test_unknown_layer_is_refused_by_the_writer(tech, tmp_path):
    drawing = Drawing()
    drawing.rect("Metal9", 0, 0, 100, 100)
    with pytest.raises(TechnologyError, match="Metal9.drawing"):
        write_gds(drawing, tech, "probe", tmp_path / "probe.gds")
    assert not (tmp_path / "probe.gds").exists()


def test_missing_gds_fails_loudly(tmp_path, read_gds):
    with pytest.raises(FileNotFoundError):
        read_gds(tmp_path / "absent.gds")


def test_garbled_gds_fails_loudly(cases, read_gds):
    with pytest.raises(RuntimeError, match="end-of-file"):
        read_gds(cases / "garbled.gds")


# templates

TEMPLATE_CASES = [
    (ViaStack, {"bottom": "Metal1", "top": "Metal3"}),
    (ViaStack, {"bottom": "Metal4", "top": "TopMetal1", "rows": 2, "columns": 2, "net": "vdd"}),
    (PinShape, {"metal": "Metal2", "net": "out", "width": 400}),
    (Ring, {"kind": "substrate", "inner": (0, 0, 2000, 1000)}),
    (Ring, {"kind": "nwell", "inner": (0, 0, 2000, 1000), "width": 500}),
]


@pytest.mark.parametrize("factory, params", TEMPLATE_CASES)
def test_template_bbox_and_pins_agree_with_primitive(tech, factory, params):
    template = as_template(factory, tech, "probe")
    primitive = factory(tech, **params)
    assert isinstance(template, UserDefinedTemplate)
    assert np.array_equal(template.bbox(params=params), primitive.bbox())
    drawn = primitive.drawing.bbox()
    assert primitive.bbox().tolist() == [[drawn.left, drawn.bottom], [drawn.right, drawn.top]]
    pins, expected = template.pins(params=params), primitive.pins()
    assert set(pins) == set(expected)
    for name, pin in pins.items():
        assert np.array_equal(pin.xy, expected[name].xy)
        assert list(pin.layer) == list(expected[name].layer)
        assert pin.netname == name


def test_generated_instance_has_the_template_bbox(tech):
    params = {"metal": "Metal2", "net": "out", "width": 400}
    template = as_template(PinShape, tech, "pin")
    instance = template.generate(name="pin", params=params)
    assert np.array_equal(instance.bbox, template.bbox(params=params))


@pytest.mark.parametrize("transform, trans", [("R0", db.Trans.R0), ("MX", db.Trans.M0), ("R180", db.Trans.R180)])
def test_placed_instance_flattens_to_the_primitive(tech, transform, trans):
    params = {"kind": "substrate", "inner": (0, 0, 2000, 1000)}
    primitive = Ring(tech, **params)
    instance = as_template(Ring, tech, "ring").generate(name="ring", transform=transform, params=params)
    placement_grid(tech).place(instance, [2, 10])
    assert list(instance.xy) == [1020, 50]

    flat = flatten(design_of(instance))
    moved = db.Trans(trans, db.Vector(1020, 50))
    # rectangles and polygons take separate paths through flatten
    for layer in ("Cont", "Activ", "Metal1", "pSD"):
        expected = primitive.drawing.region(layer).transformed(moved)
        assert not expected.is_empty()
        assert (flat.region(layer) ^ expected).is_empty(), layer
    assert flat.pins == {}


@pytest.mark.parametrize("factory, params", [case for case in TEMPLATE_CASES if case[0] is not ViaStack] + [
    (ViaStack, {"bottom": "Metal1", "top": "Metal2"}),
    (ViaStack, {"bottom": "Metal1", "top": "Metal2", "net": "vdd"}),
])
def test_ports_name_the_pins(tech, factory, params):
    primitive = factory(tech, **params)
    assert set(primitive.ports) == set(primitive.pins())
    assert primitive.subckt().split("\n")[0].split()[2:] == list(primitive.ports)


def test_routed_wire_flattens_to_grid_width(tech):
    grid = routing_grid(tech, "Metal1", "Metal2")
    flat = flatten(design_of(grid.route(mn=[[0, 0], [4, 0]])))
    assert flat.region("Metal1").bbox().height() == grid.hwidth[0]
