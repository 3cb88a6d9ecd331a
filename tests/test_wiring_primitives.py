"""Via arrays, strapped MOS columns, grown resistor ends and the supply mesh cell."""

import math

import pytest

from horizon_rx.layout import LayoutError, box
from horizon_rx.primitives.composite import RingedDevice
from horizon_rx.primitives.mesh import SupplyMesh, top_vias
from horizon_rx.primitives.mos import MosRow, single_device
from horizon_rx.primitives.rppd import RppdArray
from horizon_rx.primitives.via import ViaArray, cuts_for_current, fit_cuts
from horizon_rx.tech import cut_current_ma, wire_current_ma


def cuts(drawing, layer):
    return sorted((shape for name, shape in drawing.rects if name == layer), key=lambda s: (s.bottom, s.left))


# via arrays: cut counts from the rules

@pytest.mark.parametrize("via, width, height, fitted", [
    # (width - 2 enclosure + space) // pitch with the 0.22 um space up to three rows
    ("Via1", 1110, 7000, (3, 17)),
    ("Via2", 3000, 1110, (7, 3)),
    # more than three by three takes V1.b1's 0.29 um, or keeps three rows at 0.22 um
    ("Via1", 2000, 2000, (4, 4)),
    ("Via1", 1640, 1640, (4, 3)),
    # TopVia1: 0.42 um cut and space inside 0.42 um of TopMetal1
    ("TopVia1", 3000, 3000, (3, 3)),
])
def test_fit_cuts(tech, via, width, height, fitted):
    assert fit_cuts(tech, via, width, height) == fitted


def test_filled_array_draws_every_level_over_the_rectangle(tech):
    array = ViaArray(tech, "Metal1", "Metal5", 7000, 1110)
    for via in ("Via1", "Via2", "Via3", "Via4"):
        assert len(cuts(array.drawing, via)) == 51
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        assert array.drawing.region(metal).bbox().width() == 7000


@pytest.mark.parametrize("current, count", [(0.4, 1), (0.41, 2), (0.8, 2), (0.81, 3)])
def test_cuts_for_current_at_the_kit_limit(current, count):
    assert cuts_for_current("Via1", current) == count


def test_array_by_current_draws_that_many_cuts(tech):
    array = ViaArray(tech, "Metal1", "Metal3", 1200, 1200, current=1.0)
    assert len(cuts(array.drawing, "Via1")) == len(cuts(array.drawing, "Via2")) == 3


def test_array_by_count_keeps_its_rows_apart(tech):
    drawn = cuts(ViaArray(tech, "Metal2", "Metal3", 2000, 2000, cuts=5).drawing, "Via2")
    assert len(drawn) == 5
    assert drawn[1].left - drawn[0].right == tech.via_space("Via2")


@pytest.mark.parametrize("arguments, message", [
    ({"cuts": 40}, "need 40 cuts of Via1"),
    ({"current": 16.1}, "need 41 cuts of Via1"),
    ({"width": 250}, "holds no cut of Via1"),
    ({"cuts": 0}, "cuts 0 is under 1"),
    ({"current": -1}, "current must be a positive number"),
    ({"cuts": 2, "current": 1}, "cuts or current, not both"),
])
def test_array_refusals_name_the_parameter(tech, arguments, message):
    values = {"bottom": "Metal1", "top": "Metal2", "width": 2000, "height": 2000, **arguments}
    with pytest.raises(LayoutError, match=message):
        ViaArray(tech, **values)


@pytest.mark.parametrize("metal, width, limit", [
    ("Metal1", 160, 0.36), ("Metal1", 360, 0.36), ("Metal1", 1000, 1.0),
    ("Metal2", 200, 0.6), ("Metal2", 300, 0.6), ("Metal2", 1500, 3.0), ("TopMetal1", 2000, 30.0),
])
def test_wire_limits(metal, width, limit):
    assert wire_current_ma(metal, width) == pytest.approx(limit)


def test_cut_limits():
    assert (cut_current_ma("Cont"), cut_current_ma("Via3"), cut_current_ma("TopVia1")) == (0.3, 0.4, 1.4)


# strapped columns

def row(tech, width, straps=True, rail_width=None):
    gates, columns = single_device(tech, "nmos", width, 8, 130, drain="d", gate="g", source="vss")
    return MosRow(tech, "nmos", width, 130, gates, columns, rail="vss", straps=straps, rail_width=rail_width)


@pytest.mark.parametrize("width, per_column", [(4000, 9), (1000, 2), (300, 1)])
def test_every_column_holds_as_many_cuts_as_its_finger(tech, width, per_column):
    strapped = row(tech, width)
    assert len(strapped.geometry.strap_cuts) == per_column
    columns = len(strapped.columns)
    assert len(cuts(strapped.drawing, "Via1")) >= columns * per_column


def test_strapped_columns_carry_metal2_along_the_whole_column(tech):
    strapped = row(tech, 4000)
    span = strapped.geometry.strap_span
    metal2 = [shape for name, shape in strapped.drawing.rects if name == "Metal2" and shape.width() == 200]
    assert len(metal2) == len(strapped.columns)
    assert all(shape.bottom <= span[0] and shape.top >= span[1] for shape in metal2)


def test_wide_rail_is_metal1_and_metal2_joined_by_three_rows(tech):
    strapped = row(tech, 4000, rail_width=1110)
    g = strapped.geometry
    rail_cuts = [shape for shape in cuts(strapped.drawing, "Via1") if shape.top <= g.rail_top]
    assert len({shape.bottom for shape in rail_cuts}) == 3
    assert strapped.drawing.pins["vss"][0] == "Metal2"


def test_rail_width_that_holds_no_contact_is_refused(tech):
    with pytest.raises(LayoutError, match="rail_width 200 nm is under 260 nm"):
        row(tech, 4000, rail_width=200)


def test_a_strapped_cell_brings_its_rail_out_as_its_supply_pin(tech):
    cell = RingedDevice(tech, "nmos", 4000, 8, 130, straps=True, rail_width=1110)
    layer, pin = cell.drawing.pins["vss"]
    assert layer == "Metal2" and pin.height() == 1110
    assert cell.cell.endswith("_st_rw1110")


def test_terminals_share_each_device_over_its_columns(tech):
    strapped = row(tech, 4000)
    found = strapped.terminals("M")
    for terminal in ("d", "s"):
        assert sum(entry["fingers"] for entry in found if entry["terminal"] == terminal) == 8
    assert all(entry["of"] == 8 for entry in found)


# short drain straps

def metal2_over(drawing, x, low, high):
    """Metal2 shapes that cover the column at x somewhere between low and high."""
    return [shape for name, shape in drawing.rects if name == "Metal2" and shape.left < x < shape.right
            and shape.bottom < high and shape.top > low]


def test_short_drain_straps_keep_metal2_and_cuts_to_the_gate_side_end(tech):
    strapped = MosRow(tech, "nmos", 4000, 130, *single_device(tech, "nmos", 4000, 8, 130, drain="d", gate="g",
                                                                source="vss"), rail="vss", straps=True,
                      drain_strap=720)
    g = strapped.geometry
    assert g.drain_span == (g.strap_span[1] - 720, g.strap_span[1])
    via1 = cuts(strapped.drawing, "Via1")
    for index, net in enumerate(strapped.columns):
        x = strapped.column_x(index)
        metal2 = metal2_over(strapped.drawing, x, g.strap_span[0], g.strap_span[1])
        column = [shape for shape in via1 if shape.left < x < shape.right and shape.bottom >= g.strap_span[0]]
        metal1 = [shape for name, shape in strapped.drawing.rects if name == "Metal1" and shape.left < x < shape.right
                  and shape.bottom <= g.strip[0] and shape.top >= g.strip[1]]
        assert metal1
        if net == "d":
            assert [(shape.bottom, shape.top) for shape in metal2] == [g.drain_span]
            # the two top cuts of the column's nine
            assert len(column) == 2 and min(shape.bottom for shape in column) >= g.drain_span[0] + 50
        else:
            assert any(shape.bottom <= g.strap_span[0] and shape.top >= g.strap_span[1] for shape in metal2)
            assert len(column) == 9


@pytest.mark.parametrize("cell, arguments", [
    ("transistor", {"kind": "nmos", "width": 4000, "fingers": 8, "gate_pin": "left", "rail_width": 1110,
                    "gate_cuts": 4, "drain_strap": 720}),
    ("mirror", {"kind": "nmos", "width": 1500, "length": 500, "units": 2, "ratio": 11, "rail_width": 1110,
                "drain_strap": 720}),
    ("inverter", {"width_n": 4000, "fingers_n": 8, "width_p": 3375, "fingers_p": 8, "rail_width": 1110,
                  "gate_cuts": 4, "drain_strap": 2000}),
])
def test_drain_wires_of_a_cell_leave_the_column_below_its_strap_bare(tech, cell, arguments):
    from horizon_rx.primitives.composite import Inverter, Transistor
    from horizon_rx.primitives.mirror import CurrentMirror
    made = {"transistor": Transistor, "mirror": CurrentMirror, "inverter": Inverter}[cell](tech, straps=True,
                                                                                          **arguments)
    assert made.cell.endswith(f"_ds{arguments['drain_strap']}" + ("_gc4" if "gate_cuts" in arguments else ""))
    checked = 0
    for row, _, dx, dy in made.row_places():
        g = row.geometry
        # the bare part of each drain column, after the PMOS row's mirror and the row's place
        foot = row._y(g.drain_span[0]) + dy
        low, high = sorted((row._y(g.strap_span[0]) + dy, foot))
        inside = row._y(g.drain_span[0] + 100) + dy
        for index, net in enumerate(row.columns):
            if net == row.rail:
                continue
            x = row.column_x(index) + dx
            assert metal2_over(made.drawing, x, low + 5, high - 5) == []
            assert metal2_over(made.drawing, x, *sorted((foot, inside)))
            checked += 1
    assert checked >= 4


@pytest.mark.parametrize("arguments, message", [
    ({"straps": False, "drain_strap": 720}, "needs straps=True"),
    ({"drain_strap": 715}, "drain_strap 715 nm is under 720 nm"),
    ({"drain_strap": 722}, "off the 5 nm grid"),
    ({"drain_strap": 3570}, "not shorter than the 3570 nm column"),
])
def test_drain_strap_refusals_name_the_parameter(tech, arguments, message):
    values = {"straps": True, **arguments}
    with pytest.raises(LayoutError, match=message):
        RingedDevice(tech, "nmos", 4000, 8, 130, **values)


# grown resistor ends

def test_grown_ends_hold_three_rows_of_cuts(tech):
    array = RppdArray(tech, 2000, 4650, 6, "parallel", pad_length=1110)
    for port in ("a", "b"):
        shape = array.drawing.pins[port][1]
        assert shape.height() == 1110 and fit_cuts(tech, "Via1", shape.width(), shape.height())[1] == 3


def test_end_shorter_than_the_head_is_refused(tech):
    with pytest.raises(LayoutError, match="pad_length 100 nm is under"):
        RppdArray(tech, 2000, 3300, 1, "parallel", pad_length=100)


# the mesh cell

def test_top_vias_land_inside_metal5_with_topmetal1_around(tech):
    class Sink:
        def __init__(self):
            self.tech, self.shapes = tech, []

        def add(self, layer, x0, y0, x1, y1, net):
            self.shapes.append((layer, box(x0, y0, x1, y1)))

    sink = Sink()
    pad = top_vias(sink, box(0, 0, 4000, 1110), "vdd")
    drawn = [shape for layer, shape in sink.shapes if layer == "TopVia1"]
    # (4000 - 2 x 100 + 420) // 840 columns in one row
    assert len(drawn) == 5
    assert all(shape.bottom >= 100 and shape.top <= 1010 for shape in drawn)
    assert min(pad.width(), pad.height()) >= tech.metal_width("TopMetal1")


def test_a_metal5_box_too_small_for_a_topvia1_is_refused(tech):
    with pytest.raises(LayoutError, match="holds no TopVia1"):
        top_vias(type("Target", (), {"tech": tech})(), box(0, 0, 500, 500), "vdd")


def test_mesh_cell_puts_each_net_on_its_own_top_layer(tech):
    mesh = SupplyMesh(tech, 1000, 2, 2000, 2, count=1)
    assert mesh.drawing.pins["vss"][0] == "Metal5" and mesh.drawing.pins["vdd"][0] == "TopMetal1"
    assert mesh.subckt().count(".subckt") == 1 and "XMN0_0 y a vss vss" in mesh.subckt()


def test_mesh_needs_an_inverter(tech):
    with pytest.raises(LayoutError, match="count 0 is under 1"):
        SupplyMesh(tech, count=0)


def test_mesh_rail_reaches_its_strap_on_many_cuts(tech):
    mesh = SupplyMesh(tech, 4000, 8, 3375, 8, count=2)
    # every Via2 to Via4 level over each of the four rails holds three rows of cuts
    assert len(cuts(mesh.drawing, "Via4")) >= 4 * 3 * math.floor(4000 / 410)
