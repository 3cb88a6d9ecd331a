"""Via stacks, MOS rows, rings and the checks on their parameters."""

import itertools

import klayout.db as db
import pytest

from horizon_rx.layout import LayoutError
from horizon_rx.primitives.composite import InverterPair, RingedDevice, check_pattern, default_pattern
from horizon_rx.primitives.mos import MAX_FINGER_NM, MosRow, single_device
from horizon_rx.primitives.rings import Ring
from horizon_rx.primitives.via import ViaStack
from horizon_rx.tech import METALS, VIAS

PAIRS = list(itertools.combinations(METALS, 2))
SHAPES = [(1, 1), (2, 1), (1, 2), (3, 3)]


def only_polygon(region):
    polygons = list(region.merged().each())
    assert len(polygons) == 1, f"{len(polygons)} polygons"
    return polygons[0]


# via stacks

@pytest.mark.parametrize("bottom, top", PAIRS)
def test_every_layer_pair_builds(tech, bottom, top):
    stack = ViaStack(tech, bottom, top, net="n")
    drawing = stack.drawing
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    drawn = {layer for layer, _ in drawing.rects}
    assert drawn == set(levels) | {VIAS[metal] for metal in levels[:-1]}
    assert drawing.pins["n"][0] == top


@pytest.mark.parametrize("bottom, top", PAIRS)
def test_pads_meet_minimum_area_and_width(tech, bottom, top):
    for rows, columns in SHAPES:
        drawing = ViaStack(tech, bottom, top, rows, columns).drawing
        for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            pad = only_polygon(drawing.region(metal))
            # M1.d 0.09 um2, Mn.d 0.144 um2
            minimum = {"Metal1": 90_000, "TopMetal1": 0}.get(metal, 144_000)
            assert pad.area() >= minimum, (metal, rows, columns)
            assert min(pad.bbox().width(), pad.bbox().height()) >= tech.metal_width(metal), (metal, rows, columns)


@pytest.mark.parametrize("bottom, top", PAIRS)
def test_pads_enclose_cuts(tech, bottom, top):
    for rows, columns in SHAPES:
        drawing = ViaStack(tech, bottom, top, rows, columns).drawing
        for index in range(METALS.index(bottom), METALS.index(top)):
            via = VIAS[METALS[index]]
            cuts = drawing.region(via)
            assert cuts.count() == rows * columns
            size = tech.via_size(via)
            assert all(cut.bbox().width() == cut.bbox().height() == size for cut in cuts.each())
            block = cuts.bbox()
            for metal in METALS[index:index + 2]:
                narrow, wide = tech.enclosure(via, metal)
                pad = drawing.region(metal).bbox()
                sides = (block.left - pad.left, block.bottom - pad.bottom, pad.right - block.right, pad.top - block.top)
                where = (via, metal, rows, columns)
                assert min(sides) >= narrow, where
                assert min(sides[0], sides[2]) >= wide or min(sides[1], sides[3]) >= wide, where


@pytest.mark.parametrize("rows, columns, space", [(3, 3, 220), (3, 4, 220), (4, 3, 220), (4, 4, 290)])
def test_cut_arrays_of_more_than_three_by_three_take_the_wider_space(tech, rows, columns, space):
    # V1.b1 binds only for more than three rows and more than three columns
    cuts = sorted(ViaStack(tech, "Metal1", "Metal2", rows, columns).drawing.region("Via1").each(),
                  key=lambda c: (c.bbox().bottom, c.bbox().left))
    assert cuts[1].bbox().left - cuts[0].bbox().right == space


@pytest.mark.parametrize("bottom, top", [("Metal3", "Metal2"), ("Metal2", "Metal2"), ("TopMetal1", "Metal1")])
def test_stack_that_goes_down_is_refused(tech, bottom, top):
    with pytest.raises(LayoutError, match="a via stack goes up"):
        ViaStack(tech, bottom, top)


def test_unknown_metal_is_refused(tech):
    with pytest.raises(LayoutError, match="unknown metal 'Metal7'"):
        ViaStack(tech, "Metal1", "Metal7")


# MOS rows

def row(tech, kind="nmos", width=1000, length=130, fingers=2):
    gates, columns = single_device(tech, kind, width, fingers, length)
    return MosRow(tech, kind, width, length, gates, columns, rail="s")


def test_finger_under_contactable_width_is_refused(tech):
    # Cnt.a plus Cnt.c on both sides: 0.16 + 2 * 0.07 um
    with pytest.raises(LayoutError, match="finger width 295 nm is under 300 nm"):
        row(tech, width=295)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_finger_at_contactable_width_draws(tech, kind):
    drawn = row(tech, kind, width=300).drawing
    assert drawn.region("Activ").bbox().height() == 300
    assert drawn.region("Cont").count() == 5 + 4


def test_finger_over_ten_um_is_refused(tech):
    assert MAX_FINGER_NM == 10_000
    with pytest.raises(LayoutError, match="finger width 10005 nm is over 10000 nm"):
        row(tech, width=10_005)
    with pytest.raises(LayoutError, match="over 10000 nm"):
        RingedDevice(tech, "pmos", 50_000, 2, 130)


def test_finger_of_ten_um_is_accepted(tech):
    assert row(tech, "pmos", width=10_000).drawing.region("Activ").bbox().height() == 10_000
    assert RingedDevice(tech, "pmos", 10_000, 2, 130).subckt().count("w=20u") == 1


def test_off_grid_finger_is_refused(tech):
    with pytest.raises(LayoutError, match="5 nm grid"):
        row(tech, width=1002)


def test_short_gate_is_refused(tech):
    with pytest.raises(LayoutError, match="gate length 120 nm is under the 130 nm minimum"):
        row(tech, length=120)


def test_length_off_the_10_nm_step_is_refused(tech):
    with pytest.raises(LayoutError, match="gate length 135 nm is not a multiple of 10 nm"):
        row(tech, length=135)


def test_length_on_the_10_nm_step_draws(tech):
    drawn = row(tech, length=140).drawing
    gates = drawn.region("GatPoly") & drawn.region("Activ")
    assert {gate.bbox().width() for gate in gates.each()} == {140}


@pytest.mark.parametrize("kind", ["nfet", "NMOS", "sg13_lv_nmos"])
def test_unknown_device_type_is_refused(tech, kind):
    with pytest.raises(LayoutError, match=f"unknown device type '{kind}'"):
        row(tech, kind=kind)
    with pytest.raises(LayoutError, match="unknown device type"):
        RingedDevice(tech, kind)


@pytest.mark.parametrize("fingers, message", [(3, "use an even count"), (0, "at least one finger")])
def test_single_device_finger_count(tech, fingers, message):
    with pytest.raises(LayoutError, match=message):
        single_device(tech, "nmos", 1000, fingers, 130)


@pytest.mark.parametrize("width", [300, 635])
def test_landing_of_a_single_contact_grows_to_the_area_rule(tech, width):
    geometry = row(tech, width=width).geometry
    short, long = geometry.via_pad
    assert geometry.contacts == 1
    assert (short, long) == (210, 430)
    assert short * long >= tech.metal_area("Metal1") == 90_000


@pytest.mark.parametrize("width", [640, 1000, 10_000])
def test_landing_beside_two_contacts_keeps_its_size(tech, width):
    geometry = row(tech, width=width).geometry
    assert geometry.contacts >= 2
    assert geometry.via_pad == tech.via_pad("Via1", "Metal1") == (210, 290)


def test_pmos_row_is_the_nmos_row_mirrored(tech):
    nmos, pmos = row(tech, "nmos").drawing, row(tech, "pmos").drawing
    for layer in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
        assert (nmos.region(layer).transformed(db.Trans.M0) ^ pmos.region(layer)).is_empty(), layer
    assert nmos.region("pSD").is_empty()
    assert (pmos.region("Activ") - pmos.region("pSD")).is_empty()


# patterns

@pytest.mark.parametrize("pattern, fingers_a, fingers_b, message", [
    (None, 3, 2, "must be even"),
    (None, 2, 0, "must be even and at least 2"),
    ("AAB", 2, 2, "gives A 4 and B 2 fingers"),
    ("AB", 4, 2, "gives A 2 and B 2 fingers"),
    ("ABC", 2, 2, "only the letters A and B"),
    ("ab", 2, 2, "only the letters A and B"),
    ("A B", 2, 2, "only the letters A and B"),
])
def test_pattern_that_cannot_interleave_is_refused(tech, pattern, fingers_a, fingers_b, message):
    with pytest.raises(LayoutError, match=message):
        check_pattern(pattern, fingers_a, fingers_b)
    with pytest.raises(LayoutError, match=message):
        InverterPair(tech, fingers_a, fingers_b, pattern=pattern)


@pytest.mark.parametrize("units_a, units_b", [(1, 1), (2, 2), (1, 3), (4, 4), (3, 1)])
def test_default_pattern_counts(units_a, units_b):
    pattern = default_pattern(units_a, units_b)
    assert (pattern.count("A"), pattern.count("B")) == (units_a, units_b)
    assert check_pattern(None, 2 * units_a, 2 * units_b) == pattern


@pytest.mark.parametrize("units_a, units_b", [(2, 2), (4, 4), (2, 4)])
def test_default_pattern_is_mirrored_where_counts_allow(units_a, units_b):
    pattern = default_pattern(units_a, units_b)
    assert pattern == pattern[::-1]


@pytest.mark.parametrize("length", [130, 140, 500, 580, 1000])
def test_output_vias_land_on_their_drain_columns(tech, length):
    pair = InverterPair(tech, 10, 4, 2000, 1000, length, pattern="AABBAAA", gates="split")
    nrow = pair.rows["nmos"]
    drains = nrow.drain_columns("ya") + nrow.drain_columns("yb")
    cuts = [cut.bbox().center().x for cut in pair.drawing.region("Via2").each()]
    assert sorted(cuts) == sorted(drains)


def test_unknown_gate_mode_is_refused(tech):
    with pytest.raises(LayoutError, match="gates must be 'common' or 'split'"):
        InverterPair(tech, gates="shared")


# rings

INNER = (0, 0, 3000, 2000)


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_ring_is_closed(tech, kind, layer):
    ring = Ring(tech, kind, INNER)
    polygon = only_polygon(ring.drawing.region(layer))
    assert polygon.holes() == 1
    assert polygon.bbox() == ring.outer == db.Box(*INNER).enlarged(300, 300)
    assert db.Polygon(list(polygon.each_point_hole(0))).bbox() == db.Box(*INNER)


def test_substrate_implant_is_closed_around_the_diffusion(tech):
    drawing = Ring(tech, "substrate", INNER).drawing
    implant = only_polygon(drawing.region("pSD"))
    assert implant.holes() == 1
    assert (drawing.region("Activ") - drawing.region("pSD")).is_empty()


def test_nwell_ring_draws_no_implant(tech):
    drawing = Ring(tech, "nwell", INNER).drawing
    layers = {layer for layer, _ in drawing.rects} | {layer for layer, _ in drawing.polygons}
    assert "nSD" not in layers and "pSD" not in layers
    well = only_polygon(drawing.region("NWell"))
    assert well.bbox() == drawing.region("Activ").bbox().enlarged(tech.rule("NW_e"), tech.rule("NW_e"))


def test_substrate_ring_draws_psd_and_no_nwell(tech):
    drawing = Ring(tech, "substrate", INNER).drawing
    assert not drawing.region("pSD").is_empty()
    assert drawing.region("NWell").is_empty()
    assert drawing.region("nSD").is_empty()


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_ring_contacts_sit_inside_the_diffusion(tech, kind):
    drawing = Ring(tech, kind, INNER).drawing
    contacts = drawing.region("Cont")
    assert contacts.count() > 4
    assert (contacts - drawing.region("Activ").sized(-tech.rule("Cnt_c"))).is_empty()
    assert contacts.space_check(tech.rule("Cnt_b")).is_empty()


def test_ring_under_minimum_width_is_refused(tech):
    with pytest.raises(LayoutError, match="ring width 295 nm is under 300 nm"):
        Ring(tech, "substrate", INNER, width=295)
    with pytest.raises(LayoutError, match="ring width 200 nm"):
        RingedDevice(tech, "nmos", ring_width=200).drawing
    assert Ring(tech, "nwell", INNER, width=300).width == 300


def test_unknown_ring_kind_is_refused(tech):
    with pytest.raises(LayoutError, match="unknown ring kind 'ptap'"):
        Ring(tech, "ptap", INNER)
