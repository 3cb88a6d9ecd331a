from fractions import Fraction
from pathlib import Path

import pytest

from horizon_rx.measure import source_wiring
from horizon_rx.measure.source_wiring import (PATHS, SourceWiringError, branches, loop_ohms, measure, parse, read,
                                              resistance)

CASES = Path(__file__).parent / "cases"
TINY = CASES / "source_wiring_tiny.spice"


def tiny(old=None, new=None):
    text = TINY.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return parse(text, "tiny")


def bridge(r1, r2, r3, r4, r5):
    """An unbalanced bridge from A to B: r1 A-C, r2 A-D, r3 C-B, r4 D-B and r5 C-D."""
    r1, r2, r3, r4, r5 = map(Fraction, (r1, r2, r3, r4, r5))
    return (r1 * r2 * (r3 + r4) + r3 * r4 * (r1 + r2) + r5 * (r1 + r3) * (r2 + r4)) / \
        ((r1 + r2) * (r3 + r4) + r5 * (r1 + r2 + r3 + r4))


def test_paths_against_hand_calculation():
    """Two 10 ohm fingers joined give 5 ohm; the sink's 3 ohm has 4 Mohm of substrate beside
    it; M3's source reaches Rs through a bridge of 1, 2, 3, 4 and 5 ohm (170/71 ohm)."""
    sink = 1 / (1 / 3 + 1 / 4e6)
    expected = {
        "vss-m1": 5.0, "vdd-m2": 5.0, "vss-sink": sink, "m3-rs": float(bridge(1, 2, 3, 4, 5)),
        "m3-cs": float(bridge(1, 2, 3, 4, 5)) + 0.5, "vdd-rl": 6.0, "vss-rs": 1 + sink, "vss-cs": 1.5 + sink,
        "vdd-m4": 8.0,
    }
    assert float(bridge(1, 2, 3, 4, 5)) == pytest.approx(170 / 71)
    found = {row.path.key: row.ohms for row in measure(read(TINY))}
    assert found == pytest.approx(expected, rel=1e-9)


def test_loops_add_their_paths_on_s3_and_on_vss():
    """M3 to Rs is the bridge and Rs to the pin 1 ohm plus the sink's wire; Cs's lower
    plate sits 0.5 ohm further from the pin and its upper plate 0.5 ohm past Rs."""
    sink = 1 / (1 / 3 + 1 / 4e6)
    rows = measure(read(TINY))
    parts, total = loop_ohms(rows, "m3-rs-vss")
    assert [part for part, _ in parts] == ["m3-rs", "vss-rs"]
    assert total == pytest.approx(170 / 71 + 1 + sink, rel=1e-9)
    parts, total = loop_ohms(rows, "m3-cs-vss")
    assert [part for part, _ in parts] == ["m3-cs", "vss-cs"]
    assert total == pytest.approx(170 / 71 + 0.5 + 1.5 + sink, rel=1e-9)


def test_loop_with_a_part_not_measured_fails():
    rows = [row for row in measure(read(TINY)) if row.path.key != "vss-cs"]
    with pytest.raises(SourceWiringError, match="needs the path vss-cs"):
        loop_ohms(rows, "m3-cs-vss")
    with pytest.raises(SourceWiringError, match="no loop"):
        loop_ohms(rows, "m3-nowhere")


def test_capacitor_without_its_lower_plate_terminal_fails():
    netlist = tiny("X9 s3 vss__cs cap_cmim", "X9 s3 s3__cs cap_cmim")
    with pytest.raises(SourceWiringError, match="Cs"):
        measure(netlist, ["vss-cs"])


def test_capacitor_lower_plate_with_no_wire_to_the_pin_fails():
    netlist = tiny("X9 s3 vss__cs cap_cmim", "X9 s3 vss__lone cap_cmim")
    with pytest.raises(SourceWiringError, match="not connected by any resistor"):
        measure(netlist, ["vss-cs"])


def test_fingers_are_found_by_connectivity_with_drain_and_source_swapped():
    netlist = read(TINY)
    assert [device.name for device in source_wiring.fingers(netlist, "M1")] == ["x1", "x2"]
    assert source_wiring.terminals(netlist, "M1", "vss") == {"vss__m1a", "vss__m1b"}
    assert source_wiring.terminals(netlist, "M4", "vdd") == {"vdd__m4"}


def test_one_finger_alone_is_the_whole_resistor():
    netlist = tiny("X2 vss__m1b in n1 vss__m1b", "X2 vss__m1b in n2 vss__m1b")
    assert resistance(netlist, PATHS["vss-m1"]) == pytest.approx(10.0, rel=1e-9)


def test_zero_ohm_resistor_joins_its_nodes():
    netlist = tiny("Rw10 vdd vdd__m2 5\n", "Rw10 vdd vdd__mid 0\nRw14 vdd__mid vdd__m2 5\n")
    assert resistance(netlist, PATHS["vdd-m2"]) == pytest.approx(5.0, rel=1e-9)


def test_the_lesser_parallel_resistor_carries_most_in_either_order():
    for first, second in (("10", "20"), ("20", "10")):
        netlist = tiny("Rw1 vss vss__m1a 10\nRw2 vss vss__m1b 10",
                       f"Rw1 vss vss__m1a {first}\nRw2 vss vss__m1b {second}")
        total, found = branches(netlist, "vss-m1")
        assert total == pytest.approx(20 / 3)
        assert found[0].resistor.ohms == 10 and found[0].amperes == pytest.approx(2 / 3)
        assert found[1].resistor.ohms == 20 and found[1].share == pytest.approx(1 / 3)


def test_branch_shares_add_up_to_the_path():
    total, found = branches(read(TINY), "m3-rs", count=20)
    assert total == pytest.approx(170 / 71)
    assert sum(branch.share for branch in found) == pytest.approx(1.0)
    # the branch to Cs carries nothing, and the bridge's own resistor least of the rest
    assert found[-1].resistor.name == "rw25" and found[-1].amperes == 0
    assert found[-2].resistor.name == "rw24" and 0 < found[-2].amperes < 0.1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SourceWiringError, match="cannot read"):
        read(tmp_path / "absent.spice")
    assert source_wiring.main([str(tmp_path / "absent.spice")]) == 1


def test_unparsed_line_fails():
    with pytest.raises(SourceWiringError, match="line 33: 'L1 out vss 1n' is not a resistor"):
        read(CASES / "source_wiring_unparsed.spice")


def test_garbled_value_fails():
    with pytest.raises(SourceWiringError, match="'5.0.1' is not a SPICE number"):
        read(CASES / "source_wiring_garbled.spice")


def test_negative_resistor_fails():
    with pytest.raises(SourceWiringError, match="negative"):
        tiny("Rw10 vdd vdd__m2 5", "Rw10 vdd vdd__m2 -5")


def test_resistor_with_a_multiplier_fails():
    with pytest.raises(SourceWiringError, match="not name, two nodes and value"):
        tiny("Rw10 vdd vdd__m2 5", "Rw10 vdd vdd__m2 5 m=2")


def test_device_with_too_few_nodes_fails():
    with pytest.raises(SourceWiringError, match="has 3 nodes, not 4"):
        tiny("X3 n1 g2 vdd__m2 vdd__m2 sg13_lv_pmos", "X3 n1 g2 vdd__m2 sg13_lv_pmos")


def test_second_subcircuit_fails():
    with pytest.raises(SourceWiringError, match="second subcircuit"):
        parse(TINY.read_text() + ".subckt other a b\n.ends other\n", "tiny")


def test_missing_device_fails():
    netlist = tiny("X8 s3__rs vss__rs vss__sub rppd", "X8 s3__rs s3__rs vss__sub rppd")
    with pytest.raises(SourceWiringError, match="so Rs is not found"):
        measure(netlist)


def test_missing_pin_fails():
    netlist = tiny(".subckt tia in out pd vdd vss", ".subckt tia in out pd vss")
    with pytest.raises(SourceWiringError, match="vdd is not a port"):
        resistance(netlist, PATHS["vdd-m2"])


def test_unconnected_terminal_fails():
    netlist = tiny("Rw10 vdd vdd__m2 5\n", "")
    with pytest.raises(SourceWiringError, match="vdd at the first end is not connected by any resistor"):
        resistance(netlist, PATHS["vdd-m2"])


def test_one_unconnected_finger_fails():
    netlist = tiny("Rw2 vss vss__m1b 10\n", "")
    with pytest.raises(SourceWiringError, match="vss__m1b"):
        resistance(netlist, PATHS["vss-m1"])


def test_resistor_to_another_net_fails():
    netlist = tiny("Rw10 vdd vdd__m2 5", "Rw10 vdd vdd__m2 5\nRw14 vdd__m2 n1 7")
    with pytest.raises(SourceWiringError, match="rw14 .* another net"):
        resistance(netlist, PATHS["vdd-m2"])


def test_command_prints_the_table_and_the_branches(capsys):
    assert source_wiring.main([str(TINY)]) == 0
    table = capsys.readouterr().out
    assert "vss-m1" in table and "5.000" in table and "2.394" in table
    assert source_wiring.main([str(TINY), "--branches", "vdd-rl"]) == 0
    listing = capsys.readouterr().out
    assert "rw12" in listing and "66.7%" in listing
