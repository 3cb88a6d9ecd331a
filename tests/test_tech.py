"""Kit loading, pitches and laygo2 grids."""

import shutil

import pytest

from horizon_rx.layout import Drawing, flatten, new_design
from horizon_rx.primitives.mos import MosRow, single_device
from horizon_rx.tech import (
    METALS,
    ROUTING,
    Technology,
    TechnologyError,
    placement_grid,
    routing_grid,
    routing_pitch,
    snap,
)


def make_kit(root, layers, rules):
    """A kit tree under root holding the given layer and rule files."""
    klayout = root / "ihp-sg13g2" / "libs.tech" / "klayout"
    (klayout / "tech").mkdir(parents=True)
    (klayout / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
    shutil.copy(layers, klayout / "tech" / "sg13g2.lyp")
    shutil.copy(rules, klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json")
    return root


# kit

def test_unknown_kit_is_refused():
    with pytest.raises(TechnologyError, match="unknown kit 'nokit'"):
        Technology(kit="nokit")


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechnologyError, match="PDK_ROOT is not set"):
        Technology()


def test_kit_without_its_files_is_refused(tmp_path):
    with pytest.raises(TechnologyError, match="has no sg13g2_tech_mod.json"):
        Technology(pdk_root=tmp_path)


def test_garbled_rule_table_fails(tmp_path, cases):
    root = make_kit(tmp_path, cases / "one_layer.lyp", cases / "garbled_rules.json")
    with pytest.raises(ValueError):
        Technology(pdk_root=root)


def test_values_come_from_the_kit_files(tmp_path, cases):
    tech = Technology(pdk_root=make_kit(tmp_path, cases / "one_layer.lyp", cases / "one_rule.json"))
    assert tech.rule("M1_a") == 170
    assert tech.layer("Metal1") == (8, 0)
    with pytest.raises(TechnologyError, match="Metal2.drawing is not in the kit's layer map"):
        tech.layer("Metal2")


def test_unknown_rule_is_refused(tech):
    with pytest.raises(TechnologyError, match="rule 'M1_zz' is not in the kit's rule table"):
        tech.rule("M1_zz")


def test_kit_layer_numbers(tech):
    assert tech.layer("Metal1") == (8, 0)
    assert tech.layer("Metal1", "pin") == (8, 2)
    assert tech.layer("Metal1", "text") == (8, 25)
    assert tech.layer("GatPoly") == (5, 0)
    assert tech.layer("Activ") == (1, 0)


@pytest.mark.parametrize("value, up, expected", [(7, True, 10), (7, False, 5), (10, True, 10), (0, True, 0)])
def test_snap(value, up, expected):
    assert snap(value, up=up) == expected


# pitches

def test_contacted_gate_pitch(tech):
    # gate, two Cnt.f spaces, one Cnt.a contact
    assert (tech.rule("Gat_a"), tech.rule("Cnt_f"), tech.rule("Cnt_a")) == (130, 110, 160)
    assert tech.gate_pitch() == 130 + 2 * 110 + 160 == 510


def test_gate_pitch_follows_length(tech):
    assert tech.gate_pitch(500) == 500 + 2 * 110 + 160


def test_metal1_track_pitch_from_via1_landing(tech):
    # V1.a cut with V1.c on two sides and V1.c1 on the other two
    assert (tech.rule("V1_a"), tech.rule("V1_c"), tech.rule("V1_c1")) == (190, 10, 50)
    assert tech.via_pad("Via1", "Metal1") == (190 + 2 * 10, 190 + 2 * 50) == (210, 290)
    assert tech.track_pitch("Metal1") == 210 + tech.rule("M1_b") == 390


@pytest.mark.parametrize("metal", [metal for metal in METALS if ROUTING[metal] == "vertical"])
def test_vertical_pitch_is_whole_gate_pitches(tech, metal):
    pitch = routing_pitch(tech, metal)
    assert pitch % tech.gate_pitch() == 0
    assert pitch >= tech.track_pitch(metal)


@pytest.mark.parametrize("length", [
    130,
    500,
])
def test_columns_land_on_metal2_tracks(tech, length):
    gates, columns = single_device(tech, "nmos", 1000, 4, length)
    row = MosRow(tech, "nmos", 1000, length, gates, columns, rail="s")
    grid = routing_grid(tech, "Metal1", "Metal2", length=length)
    assert grid.vlayer[0][0] == "Metal2"
    off_track = [row.column_x(i) for i in range(len(columns)) if grid.vgrid.phy2abs(row.column_x(i)) is None]
    assert off_track == []


# laygo2 grids

def test_placement_grid_abstract_to_physical(tech):
    grid = placement_grid(tech)
    assert list(grid[3, 7]) == [1530, 35]
    assert list(grid.mn([1530, 35])) == [3, 7]
    assert list(placement_grid(tech, 500)[2, 0]) == [1760, 0]


def test_routing_grid_pitches_and_layers(tech):
    grid = routing_grid(tech, "Metal1", "Metal2")
    assert (grid.vlayer[0][0], grid.hlayer[0][0]) == ("Metal2", "Metal1")
    assert list(grid[2, 3]) == [2 * 510, 3 * 390]
    assert (grid.vwidth[0], grid.hwidth[0]) == (200, 210)


@pytest.mark.parametrize("lower, upper", [("Metal1", "Metal3"), ("Metal2", "Metal1"), ("Metal2", "Metal2"),
                                          ("Metal5", "Metal3")])
def test_routing_grid_refuses_non_adjacent_metals(tech, lower, upper):
    with pytest.raises(TechnologyError, match="not adjacent"):
        routing_grid(tech, lower, upper)


@pytest.mark.parametrize("lower, upper", [
    ("Metal1", "Metal2"),
    ("Metal2", "Metal3"),
    ("Metal3", "Metal4"),
    ("Metal4", "Metal5"),
    ("Metal5", "TopMetal1"),
])
def test_grid_via_keeps_space_to_wire_on_next_track(tech, lower, upper):
    grid = routing_grid(tech, lower, upper)
    metal = grid.hlayer[0][0]
    design = new_design("probe")
    design.append(grid.viamap[0, 0].generate(name="via"))
    drawing = flatten(design)
    assert not drawing.region(metal).is_empty()
    wire = Drawing()
    y, half = grid[0, 1][1], grid.hwidth[0] // 2
    wire.rect(metal, -2000, y - half, 2000, y + half)
    shapes = drawing.region(metal) + wire.region(metal)
    assert shapes.merged().count() == 2
    assert shapes.space_check(tech.metal_space(metal)).is_empty()
