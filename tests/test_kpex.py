"""Extraction comparison, the KLayout-PEX netlist conversion and the net labels, on small worked netlists."""

import pytest

from horizon_rx.measure.compare_extraction import (
    ComparisonError, compare, feedback_wiring, main, read_extraction, resistance_to,
)
from horizon_rx.measure.kpex import ExtractionError, convert, node_name
from horizon_rx.measure.kpex_label import LabelError, label_points

FEMTO = 1e-15
NETS = ("in", "out")


@pytest.fixture
def magic(cases):
    return read_extraction(cases / "extraction_magic.spice")


@pytest.fixture
def klayout(cases):
    return read_extraction(cases / "extraction_klayout.spice")


# capacitance

def test_totals_per_net(magic, klayout):
    # a capacitor between two nodes of net in, 3 fF, adds nothing
    assert magic.nets["in"] == pytest.approx(2.5 * FEMTO)
    assert magic.nets["out"] == pytest.approx(2.0 * FEMTO)
    assert klayout.nets["in"] == pytest.approx(2.75 * FEMTO)
    assert klayout.nets["out"] == pytest.approx(2.25 * FEMTO)
    assert klayout.pair("out", "in") == pytest.approx(0.25 * FEMTO)


EXPECTED = {
    "in total": (2.5, 2.75), "out total": (2.0, 2.25),
    "in to vss": (2.0, 2.5), "out to vss": (1.5, 2.0),
    "in to out": (0.5, 0.25),
}


def test_known_differences(magic, klayout):
    rows = {label: (before, after, change) for label, before, after, change in compare(magic, klayout, NETS)}
    assert rows.keys() == EXPECTED.keys()
    for label, (before, after) in EXPECTED.items():
        assert rows[label][:2] == pytest.approx((before, after))
        assert rows[label][2] == pytest.approx(100 * (after - before) / before)
    assert rows["in to out"][2] == pytest.approx(-50)


def test_either_order(magic, klayout):
    forward = compare(magic, klayout, NETS)
    backward = compare(klayout, magic, NETS)
    for (label, before, after, _), (same, after_back, before_back, change) in zip(forward, backward):
        assert label == same
        assert (before, after) == pytest.approx((before_back, after_back))
        assert change == pytest.approx(100 * (before - after) / after)


def test_missing_net_fails(magic, klayout):
    with pytest.raises(ComparisonError, match="no capacitor on net n1"):
        compare(magic, klayout, ("in", "n1"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ComparisonError, match="cannot read the netlist"):
        read_extraction(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    (".subckt tia in vss\nC0 in vss 2x\n.ends\n", "not a SPICE number"),
    (".subckt tia in vss\nC0 in 2f\n.ends\n", "not name, two nodes and a value"),
    (".subckt tia in vss\nQ0 in vss vss npn\n.ends\n", "not a device"),
    ("C0 in vss 2f\n", "0 subcircuits"),
    (".subckt a in\n.ends\n.subckt b in\n.ends\n", "2 subcircuits"),
    (".subckt tia in vss\nX0 in vss rppd w=1u\n.ends\n", "no capacitor between two nets"),
    ("\x00\x01garbage", "0 subcircuits"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(ComparisonError, match=message):
        read_extraction(path)


def test_command_fails_on_a_missing_netlist(cases, tmp_path, capsys):
    assert main([str(cases / "extraction_magic.spice"), str(tmp_path / "absent.spice"), "--nets", "in"]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err


def test_command_prints_both(cases, capsys):
    assert main([str(cases / "extraction_magic.spice"), str(cases / "extraction_klayout.spice"),
                 "--nets", "in", "out", "--resistor", "out", "in", "--labels", "magic", "klayout"]) == 0
    printed = capsys.readouterr().out
    assert "in to out" in printed and "-50.0 %" in printed
    assert "magic: no wiring resistors" in printed
    assert "97.5 ohm in series" in printed


# wiring resistance

def test_feedback_wiring(magic, klayout):
    # Magic's 1e15 ohm to ground joins two nets and is no wiring
    assert feedback_wiring(magic, ("out", "in")) == {}
    # in: 20 ohm, then 10 to the pin and 30 to the gate in parallel
    # out: two 60 ohm in parallel, then 40 to the drain; the pin has no node in the network
    assert feedback_wiring(klayout, ("out", "in")) == pytest.approx({"in": 27.5, "out": 70.0})


def test_resistance_of_an_island_is_none():
    resistors = [("a", "b", 10.0), ("c", "d", 5.0)]
    assert resistance_to(resistors, "a", {"d"}) is None
    assert resistance_to(resistors, "a", {"b", "d"}) == pytest.approx(10.0)


def test_no_feedback_resistor_fails(klayout):
    with pytest.raises(ComparisonError, match="0 resistors between n1 and in"):
        feedback_wiring(klayout, ("n1", "in"))


# KLayout-PEX netlist conversion

KPEX = """\
*** NGSPICE file created by KLayout-PEX
.SUBCKT tia g2 in vdd out pd vss
X$1 \\$24 g2.P1.GatPoly in vss sg13_lv_nmos w=1e-06 l=1.3e-07
+ as=1.9e-13 ad=1.9e-13
X$2 in.P0.MIM g2.P0.Metal5 cap_cmim w=9.1e-06 l=9.1e-06 m=1
Rext_1 \\$24 \\$24.$3.Metal1 17
Cext_1 g2 vss 0.25f
.ENDS tia
"""


def test_convert():
    lines = convert(KPEX).splitlines()
    assert lines[1] == ".subckt tia in out pd vdd vss"
    assert lines[2] == ("X1 net24 g2.P1.GatPoly in vss sg13_lv_nmos w=1e-06 l=1.3e-07 "
                        "as=1.9e-13 ad=1.9e-13 pre_layout=0")
    assert lines[3] == "X2 in.P0.MIM g2.P0.Metal5 cap_cmim w=9.1e-06 l=9.1e-06 m=1"
    assert lines[4] == "Rext_1 net24 net24.x3.Metal1 17"
    assert lines[-1] == ".ends tia"


def test_node_names():
    assert node_name("\\$12.$3.Metal1") == "net12.x3.Metal1"
    assert node_name("n1.P8.GatPoly") == "n1.P8.GatPoly"


@pytest.mark.parametrize("text, message", [
    (KPEX.replace(" pd ", " "), "no port pd"),
    (KPEX.replace("Cext_1 g2 vss", "Cext_1 g2"), "not name, two nodes and a value"),
    (KPEX + ".SUBCKT other a\n.ENDS other\n", "2 subcircuits"),
    (KPEX.replace("Cext_1", "Q1"), "not a resistor, capacitor or subcircuit"),
])
def test_convert_refuses(text, message):
    with pytest.raises(ExtractionError, match=message):
        convert(text)


# net labels

def test_label_points():
    wires = {"n1": {"routed": [["Via1", 0, 0, 190, 190], ["Metal2", 100, 200, 300, 400]]}}
    assert label_points(wires) == {"n1": ("Metal2", 200, 300)}


def test_label_needs_metal():
    with pytest.raises(LabelError, match="no Metal1 or Metal2 box"):
        label_points({"n1": {"routed": [["Metal3", 0, 0, 10, 10]]}})
