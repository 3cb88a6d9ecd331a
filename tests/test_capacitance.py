"""Capacitor totals, the kit's coefficients, net tracing and the hand estimate against worked cases."""

import json
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from horizon_rx.magic_rules import REQUIRED, Coupling
from horizon_rx.measure.capacitance import (
    UNTRACED, CapacitanceError, Neighbours, box_regions, compare, hand_estimate, kit_coefficients, main,
    read_capacitors, side_coupling, spice_value, trace,
)

FEMTO = 1e-15


@pytest.fixture(scope="module")
def table():
    return kit_coefficients()[0]


@pytest.fixture(scope="module")
def coupling():
    return kit_coefficients()[1]


def write_gds(path, boxes, tech, cells=("top",), labels=()):
    """Boxes [layer, x0, y0, x1, y1] in nm drawn into the first of `cells`, the others left empty.

    Labels (text, x, y) go on Metal2's text layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name)
    for layer, *corners in boxes:
        top.shapes(layout.layer(*tech.layer(layer))).insert(db.Box(*corners))
    for text, x, y in labels:
        top.shapes(layout.layer(*tech.layer("Metal2", "text"))).insert(db.Text(text, x, y))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def tiny_gds(cases, tech, tmp_path_factory):
    wires = json.loads((cases / "caps_tiny_wires.json").read_text())
    boxes = [box for entry in wires.values() for box in entry["routed"]]
    return write_gds(tmp_path_factory.mktemp("tiny") / "tiny.gds", boxes, tech)


# SPICE values

@pytest.mark.parametrize("text, farads", [
    ("1.40885e-14", 1.40885e-14), ("3.5f", 3.5e-15), ("3.5F", 3.5e-15), ("120a", 120e-18),
    ("0.2p", 0.2e-12), ("2n", 2e-9), ("4u", 4e-6), ("5m", 5e-3), ("6k", 6e3), ("7meg", 7e6),
    ("7MEG", 7e6), ("1g", 1e9), ("1t", 1e12), ("2mil", 50.8e-6), (".5", 0.5),
])
def test_spice_value(text, farads):
    assert spice_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["3.5x", "1e", "f", "3.5fF", "", "1..2", "1e999"])
def test_spice_value_refuses_garble(text):
    with pytest.raises(CapacitanceError):
        spice_value(text)


# netlist totals

def test_totals_and_pairs(cases):
    capacitors = read_capacitors(cases / "caps_tiny.spice")
    # a: C1 2f + c2 0.5f + C4 1.5f
    # b: c2 0.5f + C3 120a + C4 1.5f + C5 1f
    # vss: C1 2f + C3 120a + C5 1f, and C6 from vss to itself adds nothing
    assert capacitors.nets.keys() == {"a", "b", "vss"}
    assert capacitors.nets["a"] == pytest.approx(4.0 * FEMTO)
    assert capacitors.nets["b"] == pytest.approx(3.12 * FEMTO)
    assert capacitors.nets["vss"] == pytest.approx(3.12 * FEMTO)
    # c2 runs from B to A and C4 from a to b, both land on one pair
    assert capacitors.pairs == pytest.approx({
        ("a", "vss"): 2.0 * FEMTO, ("a", "b"): 2.0 * FEMTO,
        ("b", "vss"): 1.12 * FEMTO, ("vss", "vss"): 3.0 * FEMTO,
    })
    assert capacitors.total("A") == capacitors.nets["a"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="cannot read the netlist"):
        read_capacitors(tmp_path / "absent.spice")


def test_short_capacitor_line_fails(cases):
    with pytest.raises(CapacitanceError, match="line 4.*3 fields"):
        read_capacitors(cases / "caps_garbled.spice")


@pytest.mark.parametrize("line, message", [
    ("C1 a vss 2x", "not a SPICE number"),
    ("C1 a vss 2f m=2", "fields after its value"),
])
def test_bad_capacitor_value_fails(tmp_path, line, message):
    path = tmp_path / "bad.spice"
    path.write_text(f"* one bad line\n{line}\n")
    with pytest.raises(CapacitanceError, match=message):
        read_capacitors(path)


# kit coefficients

def test_missing_kit_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="no Magic rules"):
        kit_coefficients(tmp_path)


def test_kit_has_every_layer(table):
    assert set(REQUIRED) <= table.keys()
    assert all(value.area > 0 and value.perimeter > 0 for value in table.values())


def test_kit_has_every_sidewall_layer(coupling):
    assert set(REQUIRED) <= coupling.sidewall.keys()
    assert coupling.halo > 0
    assert all(rule.coefficient > 0 for rule in coupling.sidewall.values())


# hand estimate

def test_metal2_wire(table):
    # 10 um x 0.2 um: 2 um2 of area and 20.4 um of perimeter, in aF
    metal2 = table["Metal2"]
    expected = (10 * 0.2 * metal2.area + 2 * (10 + 0.2) * metal2.perimeter) * 1e-18
    estimate = hand_estimate(box_regions([["Metal2", 0, 0, 10000, 200]]), table)
    assert estimate == pytest.approx(expected, rel=1e-12)


def test_overlap_counts_once(table):
    wire = ["Metal2", 0, 0, 10000, 200]
    overlapping = [wire, ["Metal2", 5000, 0, 10000, 200], ["Via2", 0, 0, 190, 190], ["MIM", 0, 0, 1000, 1000]]
    assert hand_estimate(box_regions(overlapping), table) == \
        pytest.approx(hand_estimate(box_regions([wire]), table), rel=1e-12)


@pytest.mark.parametrize("shape", [["TopMetal2", 0, 0, 1000, 1000], ["Metal9", 0, 0, 1000, 1000]])
def test_unknown_layer_fails(table, shape):
    with pytest.raises(CapacitanceError, match="no capacitance coefficients"):
        hand_estimate(box_regions([shape]), table)


@pytest.mark.parametrize("box", [["Metal2", 0, 0, 0, 200], ["Metal2", 0, 0, 10.5, 200], ["Metal2", 0, 0, 100]])
def test_bad_box_fails(box):
    with pytest.raises(CapacitanceError):
        box_regions([box])


# coupling to other nets

def neighbours_of(nets):
    """Neighbours of Metal2 from boxes [x0, y0, x1, y1] per net, in the order given."""
    index = Neighbours()
    for net, boxes in nets:
        index.add(db.Region([db.Box(*box) for box in boxes]), net, "Metal2")
    return {"Metal2": index}


def metal2(*boxes):
    return {"Metal2": db.Region([db.Box(*box) for box in boxes])}


def side(coefficient_and_offset, length_um, gap_um):
    coefficient, offset = coefficient_and_offset
    return coefficient * length_um / (gap_um + offset) * 1e-18


def test_two_parallel_wires(coupling):
    # 100 um of Metal2 0.21 um apart: 40.981 aF/um x 100 um / (0.21 - 0.033) um = 23.15 fF
    a, b = [0, 0, 100000, 200], [0, 410, 100000, 610]
    found = side_coupling(metal2(a), "a", neighbours_of([("a", [a]), ("b", [b])]), coupling)
    assert found.keys() == {"b"}
    assert found["b"] == pytest.approx(side(coupling.sidewall["Metal2"], 100, 0.21), rel=1e-9)
    assert 22 * FEMTO < found["b"] < 24 * FEMTO


# b covers the first half of a's top edge 0.21 um away, and c all of it 1 um away behind b
@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_the_nearest_shape_shields_the_rest(coupling, order):
    boxes = {"a": [0, 0, 10000, 200], "b": [0, 410, 5000, 610], "c": [0, 1200, 10000, 1400]}
    found = side_coupling(metal2(boxes["a"]), "a", neighbours_of([(net, [boxes[net]]) for net in order]), coupling)
    rule = coupling.sidewall["Metal2"]
    assert found["b"] == pytest.approx(side(rule, 5, 0.21), rel=1e-9)
    assert found["c"] == pytest.approx(side(rule, 5, 1.0), rel=1e-9)


def test_a_shape_of_the_net_itself_shields(coupling):
    # the lower wire of a faces a's upper wire, and only the upper one faces b
    lower, upper, b = [0, 0, 10000, 200], [0, 410, 10000, 610], [0, 820, 10000, 1020]
    found = side_coupling(metal2(lower, upper), "a", neighbours_of([("a", [lower, upper]), ("b", [b])]), coupling)
    assert found.keys() == {"b"}
    assert found["b"] == pytest.approx(side(coupling.sidewall["Metal2"], 10, 0.21), rel=1e-9)


@pytest.mark.parametrize("gap, coupled", [(7990, True), (8010, False)])
def test_halo(coupling, gap, coupled):
    assert coupling.halo == 8.0
    a, b = [0, 0, 10000, 200], [0, 200 + gap, 10000, 400 + gap]
    found = side_coupling(metal2(a), "a", neighbours_of([("a", [a]), ("b", [b])]), coupling)
    if coupled:
        assert found["b"] == pytest.approx(side(coupling.sidewall["Metal2"], 10, gap / 1000), rel=1e-9)
    else:
        assert found == {}


def test_touching_nets_fail(coupling):
    a, b = [0, 0, 10000, 200], [0, 200, 10000, 400]
    with pytest.raises(CapacitanceError, match="Metal2 of a touches Metal2 of b"):
        side_coupling(metal2(a), "a", neighbours_of([("a", [a]), ("b", [b])]), coupling)


def test_layer_without_sidewall_coefficient_fails(coupling):
    partial = Coupling(coupling.halo, {layer: rule for layer, rule in coupling.sidewall.items() if layer != "Metal2"})
    a = [0, 0, 10000, 200]
    with pytest.raises(CapacitanceError, match="Metal2 has no sidewall coupling coefficient"):
        side_coupling(metal2(a), "a", neighbours_of([("a", [a])]), partial)


def test_slanted_edge_fails(coupling):
    triangle = db.Region(db.Polygon([db.Point(0, 0), db.Point(1000, 1000), db.Point(1000, 0)]))
    with pytest.raises(CapacitanceError, match="not horizontal or vertical"):
        side_coupling({"Metal2": triangle}, "a", {}, coupling)
    with pytest.raises(CapacitanceError, match="not horizontal or vertical"):
        Neighbours().add(triangle, "b", "Metal2")


def test_sidewall_against_magic(tmp_path, tech, coupling):
    # Magic's extraction of the same three wires with the kit's rules, the second simulation of the coupling
    write_gds(tmp_path / "wires.gds", [
        ["Metal2", 0, 0, 100000, 200], ["Metal2", 0, 410, 100000, 610], ["Metal2", 0, 1030, 100000, 1230],
    ], tech, cells=("wires",), labels=[("a", 100, 100), ("b", 100, 510), ("c", 100, 1130)])
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    script = Path(__file__).parent / "cases" / "magic_sidewall.tcl"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    extracted = read_capacitors(tmp_path / "wires.spice").pairs
    boxes = {"a": [0, 0, 100000, 200], "b": [0, 410, 100000, 610], "c": [0, 1030, 100000, 1230]}
    neighbours = neighbours_of(list((net, [box]) for net, box in boxes.items()))
    estimate = {net: side_coupling(metal2(box), net, neighbours, coupling) for net, box in boxes.items()}
    # a and c lie behind b, so Magic and the estimate have nothing between them
    assert ("a", "c") not in extracted and "c" not in estimate["a"]
    for first, second in (("a", "b"), ("b", "c")):
        assert estimate[first][second] == pytest.approx(estimate[second][first], rel=1e-9)
        assert extracted[first, second] == pytest.approx(estimate[first][second], rel=0.03)


# tracing

def test_via_joins_two_metal1_boxes(tmp_path, tech):
    left, right = ["Metal1", 0, 0, 1000, 300], ["Metal1", 3000, 0, 4000, 300]
    stray = ["Metal1", 0, 1000, 4000, 1300]
    path = write_gds(tmp_path / "via.gds", [
        left, right, stray, ["Metal2", 0, 0, 4000, 300],
        ["Via1", 50, 50, 240, 240], ["Via1", 3050, 50, 3240, 240],
    ], tech)
    shapes = trace(path, [left])
    assert shapes.keys() == {"Metal1", "Via1", "Metal2"}
    assert shapes["Metal1"].area() == 2 * 1000 * 300
    assert shapes["Metal1"].count() == 2
    assert shapes["Via1"].count() == 2
    assert shapes["Metal2"].area() == 4000 * 300


# Each layout joins two Metal1 boxes through a contact at either end of a
# strip. Only gate poly carries the net, and a poly resistor body cuts it.
@pytest.mark.parametrize("strip, joined", [
    ([["Activ", 0, 0, 4000, 300]], False),
    ([["GatPoly", 0, 0, 4000, 300]], True),
    ([["GatPoly", 0, 0, 4000, 300], ["PolyRes", 1500, -100, 2500, 400]], False),
])
def test_only_gate_poly_joins_contacts(tmp_path, tech, strip, joined):
    left, right = ["Metal1", 0, 0, 1000, 300], ["Metal1", 3000, 0, 4000, 300]
    path = write_gds(tmp_path / "strip.gds", strip + [
        left, right, ["Cont", 400, 70, 560, 230], ["Cont", 3400, 70, 3560, 230],
    ], tech)
    shapes = trace(path, [left])
    assert shapes["Metal1"].count() == (2 if joined else 1)
    assert shapes["Cont"].count() == (2 if joined else 1)
    assert "Activ" not in shapes


def test_mim_plates_stay_apart(tmp_path, tech):
    bottom, top = ["Metal5", 0, 0, 10000, 10000], ["TopMetal1", 500, 500, 9500, 9500]
    path = write_gds(tmp_path / "mim.gds", [
        bottom, top, ["MIM", 1000, 1000, 9000, 9000],
        ["Vmim", 2000, 2000, 2420, 2420], ["TopVia1", 3000, 3000, 3420, 3420],
    ], tech)
    assert trace(path, [bottom]).keys() == {"Metal5"}
    assert trace(path, [top]).keys() == {"TopMetal1", "MIM", "Vmim", "TopVia1"}


@pytest.mark.parametrize("seed, message", [
    (["Metal1", 5000, 5000, 6000, 6000], "touches no Metal1 shape"),
    (["Via1", 5000, 5000, 5190, 5190], "touches no Via1 shape"),
    (["Activ", 0, 0, 1000, 300], "not traced"),
])
def test_seed_touching_nothing_fails(tmp_path, tech, seed, message):
    path = write_gds(tmp_path / "one.gds", [["Metal1", 0, 0, 1000, 300]], tech)
    with pytest.raises(CapacitanceError, match=message):
        trace(path, [["Metal1", 0, 0, 1000, 300], seed])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="does not exist"):
        trace(tmp_path / "absent.gds", [["Metal1", 0, 0, 1000, 300]])


def test_garbled_gds_fails(cases):
    with pytest.raises(CapacitanceError, match="cannot be read"):
        trace(cases / "garbled.gds", [["Metal1", 0, 0, 1000, 300]])


def test_two_top_cells_fail(tmp_path, tech):
    path = write_gds(tmp_path / "two.gds", [["Metal1", 0, 0, 1000, 300]], tech, cells=("top", "stray"))
    with pytest.raises(CapacitanceError, match="2 top cells"):
        trace(path, [["Metal1", 0, 0, 1000, 300]])


# command line

def tiny_estimate(table, coupling):
    """Net a of the tiny wires in fF: its substrate part, and its side coupling to c.

    The Metal2 wire above plus a 0.2 um square of Metal1, the via adding
    nothing, and 1 um of a's upper edge 0.8 um below the wire of c."""
    metal1, metal2 = table["Metal1"], table["Metal2"]
    substrate = (10 * 0.2 * metal2.area + 20.4 * metal2.perimeter
                 + 0.2 * 0.2 * metal1.area + 0.8 * metal1.perimeter) / 1000
    rule = coupling.sidewall["Metal2"]
    return substrate, rule.coefficient * 1 / (0.8 + rule.offset) / 1000


def numbers(line):
    return [float(value) for value in re.findall(r"\d+\.\d+", line)]


def test_command_line(cases, tiny_gds, table, coupling, capsys):
    code = main([str(cases / "caps_tiny.spice"), str(cases / "caps_tiny_wires.json"), str(tiny_gds), "a"])
    assert code == 0
    substrate, to_c = tiny_estimate(table, coupling)
    estimate = substrate + to_c
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[0].startswith("a ")
    assert numbers(lines[0]) == pytest.approx([4.0, estimate, 4.0 / estimate], abs=0.005)
    # C1 of 2 fF goes to vss, c2 and C4 of 2 fF to b, and c lies 0.8 um from a
    assert "to vss and the substrate" in lines[1]
    assert numbers(lines[1]) == pytest.approx([2.0, substrate, substrate, 0.0], abs=0.0005)
    assert numbers(lines[2]) == pytest.approx([2.0, to_c], abs=0.0005)
    assert lines[3].split()[:2] == ["to", "b"] and numbers(lines[3]) == pytest.approx([2.0, 0.0])
    assert len(lines) == 4


@pytest.mark.parametrize("net, message", [("c", "no capacitor"), ("b", "not in caps_tiny_wires.json")])
def test_command_line_missing_net_fails(cases, tiny_gds, capsys, net, message):
    code = main([str(cases / "caps_tiny.spice"), str(cases / "caps_tiny_wires.json"), str(tiny_gds), net])
    assert code != 0
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("ratio, passes", [(1.99, True), (2.01, False), (1 / 1.99, True), (1 / 2.01, False)])
def test_within_factor(cases, tiny_gds, table, coupling, tmp_path, capsys, ratio, passes):
    wires = cases / "caps_tiny_wires.json"
    substrate, to_c = tiny_estimate(table, coupling)
    assert substrate * FEMTO == pytest.approx(
        hand_estimate(box_regions(json.loads(wires.read_text())["a"]["routed"]), table), rel=1e-9)
    estimate = (substrate + to_c) * FEMTO
    netlist = tmp_path / "ratio.spice"
    netlist.write_text(f"* net a at {ratio} times its estimate\nC1 a vss {estimate * ratio:.9e}\n")
    code = main([str(netlist), str(wires), str(tiny_gds), "a", "--within", "2"])
    assert (code == 0) == passes
    assert ("net a:" in capsys.readouterr().err) == (not passes)


@pytest.mark.parametrize("factor", ["0.5", "nan", "two"])
def test_within_needs_a_factor_of_one_or_more(cases, tiny_gds, factor):
    with pytest.raises(SystemExit):
        main([str(cases / "caps_tiny.spice"), str(cases / "caps_tiny_wires.json"), str(tiny_gds), "a",
              "--within", factor])


def test_pieces_of_a_net_with_resistance_count_as_the_net(tmp_path):
    # signoff's netlist with resistance names the pieces of a net NET__piece
    netlist = tmp_path / "pieces.spice"
    netlist.write_text(".subckt top in out\nC1 in__a_1_2n0 0 2f\nC2 in__a_1_2n1 out 3f\nC3 in in__x 1f\n.ends top\n")
    capacitors = read_capacitors(netlist)
    assert capacitors.nets["in"] == pytest.approx(5 * FEMTO)
    assert capacitors.nets["out"] == pytest.approx(3 * FEMTO)


def test_missing_substrate_capacitor_fails(cases, tiny_gds, tmp_path, capsys):
    netlist = tmp_path / "floating.spice"
    netlist.write_text("* net a with nothing to vss\nC1 a b 2f\n")
    code = main([str(netlist), str(cases / "caps_tiny_wires.json"), str(tiny_gds), "a"])
    assert code != 0
    assert "no capacitor to the substrate net vss" in capsys.readouterr().err


@pytest.mark.parametrize("entry, message", [
    ({"pins": []}, "net c in garbled_wires.json does not hold a 'routed' list"),
    ({"routed": [["Metal2", 0, 5000, 1000, 5200]]}, "net c in garbled_wires.json: seed .* touches no Metal2"),
    ({"routed": [["Metal2", 0, 1000, 1000]]}, "net c in garbled_wires.json: .* is not \\[layer"),
])
def test_garbled_neighbour_fails(cases, tiny_gds, tmp_path, capsys, entry, message):
    wires = json.loads((cases / "caps_tiny_wires.json").read_text())
    wires["c"] = entry
    path = tmp_path / "garbled_wires.json"
    path.write_text(json.dumps(wires))
    code = main([str(cases / "caps_tiny.spice"), str(path), str(tiny_gds), "a"])
    assert code != 0
    assert re.search(message, capsys.readouterr().err)


def test_net_traced_twice_fails(cases, tiny_gds, tmp_path, table, coupling):
    wires = json.loads((cases / "caps_tiny_wires.json").read_text())
    wires["d"] = {"routed": [["Metal2", 0, 1000, 200, 1200]]}
    path = tmp_path / "twice.json"
    path.write_text(json.dumps(wires))
    with pytest.raises(CapacitanceError, match="Metal2 of d is traced on c as well"):
        compare(cases / "caps_tiny.spice", path, tiny_gds, ["a"], table, coupling)


def test_shapes_on_no_net_count_as_untraced(cases, tiny_gds, tmp_path, table, coupling):
    wires = json.loads((cases / "caps_tiny_wires.json").read_text())
    del wires["c"]
    path = tmp_path / "without_c.json"
    path.write_text(json.dumps(wires))
    [row] = compare(cases / "caps_tiny.spice", path, tiny_gds, ["a"], table, coupling)
    substrate, to_c = tiny_estimate(table, coupling)
    assert row.coupling.keys() == {UNTRACED}
    assert row.coupling[UNTRACED] == pytest.approx(to_c * FEMTO, rel=1e-9)
    assert row.substrate == pytest.approx(substrate * FEMTO, rel=1e-9)
