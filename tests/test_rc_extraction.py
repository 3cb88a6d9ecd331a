"""The own extraction flow: star-mesh reduction, capacitor spreading, scaled rules, and Magic against a hand calculation."""

import itertools
from pathlib import Path

import klayout.db as db
import numpy
import pytest

from horizon_rx.build import build
from horizon_rx.measure.compare_extraction import resistance_to
from horizon_rx.measure.rc_extraction import (
    CUT_COEFFICIENTS, METAL_COEFFICIENTS, Device, ExtractionError, Network, anchors, assemble, extract,
    floating_nodes, main, magic_folder, read_capacitors, read_network, reduce_network, scaled_rules,
    spread_capacitors, temperature_factor,
)
from horizon_rx.tech import METALS, VIAS

FEMTO = 1e-15


def effective(resistors, start, end):
    return resistance_to(resistors, start, {end})


# reduction

def test_series_chain_becomes_one_resistor():
    resistors = [("a", "x", 10.0), ("x", "y", 20.0), ("y", "b", 30.0)]
    assert reduce_network(resistors, {"a", "b"}) == [("a", "b", pytest.approx(60.0))]


def test_star_becomes_delta():
    # wye of 10, 20 and 40 ohm: each delta side is (10*20 + 20*40 + 40*10) / the opposite arm
    resistors = [("a", "centre", 10.0), ("b", "centre", 20.0), ("c", "centre", 40.0)]
    found = {(one, other): ohms for one, other, ohms in reduce_network(resistors, {"a", "b", "c"})}
    assert found == pytest.approx({("a", "b"): 1400 / 40, ("a", "c"): 1400 / 20, ("b", "c"): 1400 / 10})


def test_parallel_resistors_merge():
    resistors = [("a", "x", 10.0), ("a", "x", 10.0), ("x", "b", 5.0)]
    assert reduce_network(resistors, {"a", "b"}) == [("a", "b", pytest.approx(10.0))]


GRID = [(f"n{row}{column}", f"n{row}{column + 1}", 1.0 + row + column)
        for row in range(3) for column in range(2)]
GRID += [(f"n{row}{column}", f"n{row + 1}{column}", 2.0 + row * column) for row in range(2) for column in range(3)]
CORNERS = {"n00", "n22", "n02"}


@pytest.mark.parametrize("growth", [None, 0, 3])
def test_grid_keeps_every_resistance_between_kept_nodes(growth):
    reduced = reduce_network(GRID, CORNERS, growth)
    for start, end in itertools.permutations(sorted(CORNERS), 2):
        assert effective(reduced, start, end) == pytest.approx(effective(GRID, start, end), rel=1e-12)


def test_full_elimination_leaves_only_kept_nodes():
    reduced = reduce_network(GRID, CORNERS)
    assert {node for one, other, _ in reduced for node in (one, other)} == CORNERS


def test_growth_limit_keeps_a_star_of_four():
    # eliminating the centre would put six resistors in place of four
    star = [(leaf, "centre", 10.0) for leaf in "abcd"]
    assert len(reduce_network(star, set("abcd"), growth=0)) == 4
    assert len(reduce_network(star, set("abcd"), growth=2)) == 6
    assert len(reduce_network(star, set("abcd"))) == 6
    for start, end in itertools.combinations("abcd", 2):
        assert effective(reduce_network(star, set("abcd")), start, end) == pytest.approx(20.0)


def test_dangling_node_goes():
    assert reduce_network([("a", "b", 1.0), ("b", "stub", 5.0)], {"a", "b"}) == [("a", "b", 1.0)]


@pytest.mark.parametrize("ohms", [0.0, -1.0, float("nan")])
def test_resistor_without_positive_value_fails(ohms):
    with pytest.raises(ExtractionError, match="ohm"):
        reduce_network([("a", "b", ohms)], {"a", "b"})


def test_random_network_against_a_matrix_solution():
    generator = numpy.random.default_rng(7)
    nodes = [f"n{index}" for index in range(40)]
    resistors = [(nodes[index], nodes[index + 1], float(generator.uniform(0.1, 50))) for index in range(39)]
    resistors += [(nodes[int(one)], nodes[int(other)], float(generator.uniform(0.1, 50)))
                  for one, other in generator.integers(0, 40, size=(60, 2)) if one != other]
    kept = set(nodes[::7])
    reduced = reduce_network(resistors, kept, growth=0)
    for start, end in itertools.combinations(sorted(kept), 2):
        assert effective(reduced, start, end) == pytest.approx(effective(resistors, start, end), rel=1e-9)


# capacitors

def network(grounded, resistors=()):
    nodes = list(grounded)
    chain = list(resistors) or [(nodes[index], nodes[index + 1], 1.0) for index in range(len(nodes) - 1)]
    return Network(["a", "b", "vss"], [], chain, dict(grounded))


def test_four_nodes_with_most_capacitance_take_the_net():
    grounded = {"a.n0": 1 * FEMTO, "a.n1": 5 * FEMTO, "a.n2": 2 * FEMTO, "a.n3": 4 * FEMTO, "a.n4": 3 * FEMTO}
    weights = dict(anchors(network(grounded))["a"])
    assert weights == pytest.approx({"a.n1": 5 / 14, "a.n3": 4 / 14, "a.n4": 3 / 14, "a.n2": 2 / 14})


def test_capacitors_spread_by_both_sides_weights():
    grounded = {"a.n0": 3 * FEMTO, "a.n1": 1 * FEMTO, "b.n0": 1 * FEMTO, "b.n1": 1 * FEMTO}
    resistors = [("a.n0", "a.n1", 1.0), ("b.n0", "b.n1", 1.0)]
    placed = spread_capacitors({("a", "b"): 8 * FEMTO, ("a", "vss"): 4 * FEMTO, ("c", "vss"): 1 * FEMTO},
                               network(grounded, resistors))
    assert placed == pytest.approx({
        ("a.n0", "b.n0"): 3 * FEMTO, ("a.n0", "b.n1"): 3 * FEMTO,
        ("a.n1", "b.n0"): 1 * FEMTO, ("a.n1", "b.n1"): 1 * FEMTO,
        ("a.n0", "vss"): 3 * FEMTO, ("a.n1", "vss"): 1 * FEMTO,
        ("c", "vss"): 1 * FEMTO,
    })
    assert sum(placed.values()) == pytest.approx(13 * FEMTO)


def test_net_with_no_capacitance_on_its_network_fails():
    with pytest.raises(ExtractionError, match="net a has a resistor network and no node"):
        anchors(Network(["a", "vss"], [], [("a.n0", "a.n1", 1.0)], {}))


def test_floating_group_gets_one_node():
    devices = [Device("X0", ["d", "g", "s", "vss"], "sg13_lv_nmos", []),
               Device("X1", ["p", "q", "vss"], "cap_cmim", [])]
    found = floating_nodes([("s", "vss", 1.0)], devices, {("lone", "vss"): FEMTO}, ["vss"])
    # the gate, both plates of the MIM and a net with only capacitance
    assert sorted(found) == ["g", "lone", "p", "q"]


# a small pair of Magic netlists, worked out

@pytest.fixture
def assembled(cases):
    text, resistors, capacitors, devices, _ = assemble(cases / "rc_capacitance.spice", cases / "rc_resistance.spice",
                                                       ports=("in", "out", "vss"))
    return text, resistors, capacitors, devices


def elements(text, prefix):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(prefix):
            found[tuple(sorted(fields[1:3]))] = float(fields[3])
    return found


def test_worked_netlist(assembled):
    text, resistors, capacitors, devices = assembled
    lines = text.splitlines()
    assert lines[1] == ".subckt tia in out vss"
    assert ("X0 out__t0 in__t0 vss__t0 vss__t1 sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u "
            "pre_layout=0") in lines
    assert "X1 in__t1 out__t1 vss__t2 rppd l=2u w=0.5u postsim=1" in lines
    assert "X2 a_10_20 vss__t3 cap_cmim l=5u w=5u" in lines
    assert lines[-1] == ".ends tia"
    # Magic's values are RESOLUTION times too large; in.n1 carries nothing and goes
    assert elements(text, "Rw") == pytest.approx({
        ("in", "in__n0"): 10.0, ("in__n0", "in__t0"): 20.0, ("in__n0", "in__t1"): 40.0,
        ("out", "out__n0"): 5.0, ("out__n0", "out__t0"): 5.0, ("out__n0", "out__t1"): 5.0,
        ("vss", "vss__t0"): 1.0, ("vss", "vss__t1"): 1.0, ("vss", "vss__t2"): 1.0, ("vss", "vss__t3"): 1.0,
    })
    assert elements(text, "Cw") == pytest.approx({
        ("in__n0", "out__n0"): 0.75 * FEMTO, ("in__t0", "out__n0"): 0.25 * FEMTO,
        ("in__n0", "vss"): 3 * FEMTO, ("in__t0", "vss"): 1 * FEMTO,
        ("out__n0", "vss"): 2 * FEMTO, ("a_10_20", "vss"): 0.5 * FEMTO,
    })
    assert elements(text, "Rfloat") == {("a_10_20", "vss"): 1e15}
    assert (resistors, capacitors, devices) == (10, 6, 3)


def test_wrong_ports_fail(cases):
    with pytest.raises(ExtractionError, match="not in out pd vdd vss"):
        assemble(cases / "rc_capacitance.spice", cases / "rc_resistance.spice")


@pytest.mark.parametrize("reader", [read_capacitors, read_network])
def test_missing_netlist_fails(tmp_path, reader):
    with pytest.raises(ExtractionError, match="cannot read"):
        reader(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    (".subckt tia in vss\nX0 in vss vss vss sg13_lv_nmos w=1u\nR0 in in.t0 1k0\n.ends\n", "not a SPICE number"),
    (".subckt tia in vss\nX0 in vss vss vss sg13_lv_nmos w=1u\nR0 in in.t0\n.ends\n", "not name, two nodes"),
    (".subckt tia in vss\nX0 in vss vss vss sg13_lv_nmos w=1u\nL0 in in.t0 1n\n.ends\n", "not a device"),
    (".subckt tia in vss\nX0 in vss vss vss sg13_lv_nmos w=1u\n.ends\n", "no resistor"),
    (".subckt tia in vss\nR0 in in.t0 5\n.ends\n", "no device"),
    ("R0 in in.t0 5\n", "0 subcircuits"),
    ("\x00\x01garbage", "0 subcircuits"),
])
def test_garbled_resistance_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=message):
        read_network(path)


def test_garbled_case_fails(cases):
    with pytest.raises(ExtractionError, match="not a SPICE number"):
        read_network(cases / "rc_resistance_garbled.spice")


@pytest.mark.parametrize("text, message", [
    (".subckt tia in vss\nC0 in vss -1f\n.ends\n", "negative capacitance"),
    (".subckt tia in vss\nC0 in 1f\n.ends\n", "not name, two nodes"),
    (".subckt tia in vss\nC0 in in 1f\n.ends\n", "no capacitor between two nets"),
])
def test_garbled_capacitance_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=message):
        read_capacitors(path)


def test_unknown_device_fails(tmp_path, cases):
    path = tmp_path / "diode.spice"
    path.write_text((cases / "rc_resistance.spice").read_text().replace("rppd l=2u w=0.5u", "dantenna l=2u w=0.5u"))
    with pytest.raises(ExtractionError, match="dantenna"):
        assemble(cases / "rc_capacitance.spice", path, ports=("in", "out", "vss"))


def test_resistor_between_two_nets_fails(tmp_path, cases):
    path = tmp_path / "short.spice"
    path.write_text((cases / "rc_resistance.spice").read_text().replace("R10 vss vss.t3 100", "R10 in vss.t3 100"))
    with pytest.raises(ExtractionError, match="joins nets in and vss"):
        read_network(path)


# scaled rules

@pytest.fixture(scope="module")
def kit_rules():
    return (magic_folder() / "ihp-sg13g2-extract.tech").read_text()


def rule_values(text):
    """{section: {layer: value}} of the resist and contact lines under each variants line."""
    found, section = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["variants"]:
            section = " ".join(fields[1:])
            found.setdefault(section, {})
        elif fields[:1] in (["resist"], ["contact"]) and section is not None and fields[2].isdigit():
            found[section][fields[1]] = int(fields[2])
    return found


def test_temperature_factor():
    assert temperature_factor(3500, 85) == pytest.approx(1.203)
    assert temperature_factor(3400, 0) == pytest.approx(1 - 3400e-6 * 27)
    assert temperature_factor(3500, 27) == 1


def test_rules_at_85_C(kit_rules):
    scaled = rule_values(scaled_rules(kit_rules, 85))
    high = scaled["(hrhc),(hrlc)"]
    typical = scaled["(),(lvs)"]
    # 135 mohm/sq and 22 ohm a contact at the high variant, 110 mohm/sq typical; values in hundredths
    assert high["(allm1)/metal1"] == round(13500 * 1.1972)
    assert high["(allm2)/metal2"] == round(10300 * 1.2030)
    assert high["(allm6)/metal6"] == round(2100 * 1.2146)
    assert high["alldiffcont"] == round(2200000 * 1.1972)
    assert high["via1"] == round(2000000 * 1.2030)
    assert high["via5"] == round(400000 * 1.2146)
    assert typical["(allm1)/metal1"] == round(11000 * 1.1972)
    # not wiring: only the resolution
    assert high["(pwell,digisub)/well"] == 300000000


def test_rules_with_fixed_cuts(kit_rules):
    high = rule_values(scaled_rules(kit_rules, 85, cuts="fixed"))["(hrhc),(hrlc)"]
    assert high["via1"] == 2000000
    assert high["alldiffcont"] == 2200000
    assert high["(allm1)/metal1"] == round(13500 * 1.1972)


def test_rules_at_27_C_are_the_kits_times_the_resolution(kit_rules):
    kit, scaled = rule_values(kit_rules), rule_values(scaled_rules(kit_rules, 27))
    assert scaled.keys() == kit.keys()
    for section in kit:
        assert scaled[section] == {layer: value * 100 for layer, value in kit[section].items()}


def test_rules_below_27_C_are_lower(kit_rules):
    assert rule_values(scaled_rules(kit_rules, 0))["(),(lvs)"]["via1"] == round(900000 * (1 - 3500e-6 * 27))


@pytest.mark.parametrize("layer", [*METAL_COEFFICIENTS, *CUT_COEFFICIENTS])
def test_rules_without_a_wiring_layer_fail(kit_rules, layer):
    text = "\n".join(line for line in kit_rules.splitlines() if layer not in line.split())
    with pytest.raises(ExtractionError, match="no resistance for"):
        scaled_rules(text, 85)


def test_unknown_cut_choice_fails(kit_rules):
    with pytest.raises(ExtractionError, match="cuts must be"):
        scaled_rules(kit_rules, 85, cuts="none")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no Magic rules"):
        magic_folder(tmp_path)


def test_command_fails_on_a_missing_layout(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds"), str(tmp_path / "out")]) == 1
    assert "no layout" in capsys.readouterr().err


def test_command_fails_on_a_garbled_layout(cases, tmp_path, capsys):
    assert main([str(cases / "garbled.gds"), str(tmp_path / "out")]) == 1
    assert "rc_extraction:" in capsys.readouterr().err


# Magic against a hand calculation

def wired_device(folder, extra_length_um, second_cut, tech):
    """A single NMOS whose drain pin runs up a 0.2 um wire to a pad and one cut to the next metal,
    and with `second_cut` one more cut and pad, labelled far there."""
    build(folder, ["nmos_w300_nf2_l130"])
    layout = db.Layout()
    layout.read(str(Path(folder) / "gds" / "nmos_w300_nf2_l130.gds"))
    cell = layout.top_cells()[0]
    cell.flatten(True)
    drain = [(layout.get_info(index), shape.text_pos) for index in layout.layer_indexes()
             for shape in cell.shapes(index).each() if shape.is_text() and shape.text_string == "d"]
    assert len(drain) == 1, "the primitive has no single drain label"
    (info, position), = drain
    metal = next(name for name in METALS if tech.layer(name, "text") == (info.layer, info.datatype))
    assert metal in ("Metal2", "Metal3", "Metal4"), f"the drain pin is on {metal}"
    for index in layout.layer_indexes():
        layer = layout.get_info(index)
        if (layer.layer, layer.datatype) in (tech.layer(metal, "text"), tech.layer(metal, "pin")):
            cell.shapes(index).clear()

    def shape(name, box):
        cell.shapes(layout.layer(*tech.layer(name))).insert(box)

    top = cell.bbox().top + 2000 + int(extra_length_um * 1000)
    x = position.x
    shape(metal, db.Box(x - 100, position.y, x + 100, top))
    levels = METALS[METALS.index(metal):METALS.index(metal) + (3 if second_cut else 2)]
    half = tech.via_size(VIAS[metal]) // 2
    for lower, upper in zip(levels, levels[1:]):
        shape(lower, db.Box(x - 200, top - 400, x + 200, top))
        shape(VIAS[lower], db.Box(x - half, top - 200 - half, x + half, top - 200 + half))
        shape(upper, db.Box(x - 200, top - 400, x + 200, top))
    cell.shapes(layout.layer(*tech.layer(levels[-1], "text"))).insert(db.Text("far", db.Trans(db.Vector(x, top - 200))))
    cell.name = "wired"
    path = Path(folder) / "wired.gds"
    layout.write(str(path))
    return path


def far_resistance(gds, folder, variant, temperature, cuts="metal"):
    found = extract(gds, folder, variant, temperature, cuts, cell="wired", ports=("far", "g", "vss"))
    resistors = [(line.split()[1], line.split()[2], float(line.split()[3]))
                 for line in found.text.splitlines() if line.startswith("Rw")]
    terminals = {node for line in found.text.splitlines() if line.startswith("X")
                 for node in line.split()[1:5] if node.startswith("far__")}
    return resistance_to(resistors, "far", terminals)


def test_ten_microns_and_a_cut_against_a_hand_calculation(tech, tmp_path):
    short = wired_device(tmp_path / "short", 0, False, tech)
    long = wired_device(tmp_path / "long", 10, True, tech)

    def added(variant, temperature, cuts="metal"):
        label = f"{variant}_{temperature}_{cuts}"
        return (far_resistance(long, tmp_path / "long" / label, variant, temperature, cuts)
                - far_resistance(short, tmp_path / "short" / label, variant, temperature, cuts))

    # 50 squares of 0.2 um metal and one via cut, 88 mohm/sq and 9 ohm typical, 103 mohm/sq and
    # 20 ohm at the high variant, both 3500 ppm/K from 27 C to 85 C; the pads add nothing measurable
    assert added("typical", 27) == pytest.approx(50 * 0.088 + 9, rel=0.005)
    assert added("hrhc", 85) == pytest.approx((50 * 0.103 + 20) * 1.203, rel=0.005)
    assert added("hrhc", 85, "fixed") == pytest.approx(50 * 0.103 * 1.203 + 20, rel=0.005)
    assert added("lrlc", 27) == pytest.approx(50 * 0.073 + 5, rel=0.005)
    assert added("lrlc", 85) == pytest.approx((50 * 0.073 + 5) * 1.203, rel=0.005)
