from fractions import Fraction
from pathlib import Path

import pytest

from horizon_rx.measure import signal_nets
from horizon_rx.measure.signal_nets import (CAPACITANCE, CHECK, PATHS, RESISTANCE, Figure, SignalNetError,
                                            cross_check, measure, pending_rows, worst)

CASES = Path(__file__).parent / "cases"
TINY = CASES / "signal_nets_tiny.spice"
MATCHING = CASES / "signal_nets_pending.txt"


def tiny(tmp_path, *changes):
    text = TINY.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "tiny.spice"
    path.write_text(text)
    return path


def paths_and_figures(path):
    paths, figures = measure(path)
    ohms = {key: value for rows in paths.values() for key, value in rows}
    return ohms, {(figure.net, figure.kind): figure for figure in figures}


def bridge(r1, r2, r3, r4, r5):
    """An unbalanced bridge from A to B: r1 A-C, r2 A-D, r3 C-B, r4 D-B and r5 C-D."""
    r1, r2, r3, r4, r5 = map(Fraction, (r1, r2, r3, r4, r5))
    return (r1 * r2 * (r3 + r4) + r3 * r4 * (r1 + r2) + r5 * (r1 + r3) * (r2 + r4)) / \
        ((r1 + r2) * (r3 + r4) + r5 * (r1 + r2 + r3 + r4))


def test_paths_against_hand_calculation():
    """Joined fingers put their wires in parallel, and n1 reaches M3's gate through four
    0.4 ohm drain wires in parallel and a bridge of 1, 2, 3, 4 and 5 ohm (170/71 ohm)."""
    expected = {
        "in-pin-m1": 1 + 1, "in-m1-rf": 3, "in-m1-cc": 1 + 1.5,
        "n1-inv-m3": 0.1 + 170 / 71, "n1-inv-rf": 0.1 + 1.5,
        "g2-cc-m2": 1 + 1.5,
        "n2-m3-m4": 3, "n2-m3-rl": 1.5,
        "out-m4-pin": 3.5,
    }
    assert float(bridge(1, 2, 3, 4, 5)) == pytest.approx(170 / 71)
    ohms, _ = paths_and_figures(TINY)
    assert ohms == pytest.approx(expected, rel=1e-9)
    assert set(ohms) == {path.key for path in PATHS}


def test_capacitance_against_hand_sums():
    """Each net adds its capacitors to other nets; the 9 fF inside n1 counts nowhere."""
    expected = {"in": (3.0, 2.0), "g2": (5.5, 4.0), "n1": (3.25, 3.0), "n2": (3.25, 1.0),
                "out": (7.5, 6.0), "s3": (5.0, 3.0)}
    _, figures = paths_and_figures(TINY)
    for net, (total, to_vss) in expected.items():
        figure = figures[net, "capacitance"]
        assert figure.value == pytest.approx(total, rel=1e-9)
        assert figure.detail == f"{to_vss:.2f} fF to vss"
        assert figure.allowance == CAPACITANCE[net]


def test_each_net_takes_its_worst_path_in_either_order(tmp_path):
    _, figures = paths_and_figures(TINY)
    assert figures["n1", "resistance"].detail == "worst path n1-inv-m3"
    assert figures["n1", "resistance"].value == pytest.approx(0.1 + 170 / 71)
    _, figures = paths_and_figures(tiny(tmp_path, ("Rw19 n1__d n1__rf 1.5", "Rw19 n1__d n1__rf 3")))
    assert figures["n1", "resistance"].detail == "worst path n1-inv-rf"
    assert figures["n1", "resistance"].value == pytest.approx(3.1)


def test_worst_of_two_in_both_orders():
    assert worst([("a", 1.0), ("b", 2.0)]) == ("b", 2.0)
    assert worst([("b", 2.0), ("a", 1.0)]) == ("b", 2.0)
    with pytest.raises(SignalNetError, match="no kept path"):
        worst([])


@pytest.mark.parametrize("step, met", [(-0.001, True), (0.001, False)])
def test_resistance_just_either_side_of_its_allowance(tmp_path, step, met):
    ohms = RESISTANCE["out"] + step
    path = tiny(tmp_path, ("Rw50 out__m4 out 3.5", f"Rw50 out__m4 out {ohms}"))
    _, figures = paths_and_figures(path)
    assert figures["out", "resistance"].value == pytest.approx(ohms)
    assert figures["out", "resistance"].met is met


@pytest.mark.parametrize("step, met", [(-0.01, True), (0.01, False)])
def test_capacitance_just_either_side_of_its_allowance(tmp_path, step, met):
    femtofarads = CAPACITANCE["out"] - 1.5 + step
    path = tiny(tmp_path, ("Cw9 out vss 6f", f"Cw9 out vss {femtofarads:.4f}f"))
    _, figures = paths_and_figures(path)
    assert figures["out", "capacitance"].value == pytest.approx(CAPACITANCE["out"] + step)
    assert figures["out", "capacitance"].met is met


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SignalNetError, match="cannot read"):
        measure(tmp_path / "absent.spice")
    assert signal_nets.main([str(tmp_path / "absent.spice"), "--pending", str(MATCHING)]) == 2


def test_garbled_capacitor_fails():
    with pytest.raises(SignalNetError, match="'2.0.5f' is not a SPICE number"):
        measure(CASES / "signal_nets_garbled.spice")
    assert signal_nets.main([str(CASES / "signal_nets_garbled.spice"), "--pending", str(MATCHING)]) == 2


def test_unparsed_line_fails(tmp_path):
    path = tiny(tmp_path, ("Rw61 s3__rs s3__cs 1", "L1 s3__rs s3__cs 1n"))
    with pytest.raises(SignalNetError, match="is not a resistor, capacitor or device"):
        measure(path)


def test_terminal_without_a_wire_fails(tmp_path):
    path = tiny(tmp_path, ("Rw4 in__m1a in__rf 3\n", ""))
    with pytest.raises(SignalNetError, match="not connected by any resistor to the other end"):
        measure(path)
    assert signal_nets.main([str(path), "--pending", str(MATCHING)]) == 2


def test_missing_device_fails(tmp_path):
    path = tiny(tmp_path, ("X12 in__cca g2__cca cap_cmim w=9.1u l=9.1u\n", ""),
                ("X13 in__ccb g2__ccb cap_cmim w=9.1u l=9.1u\n", ""))
    with pytest.raises(SignalNetError, match="so Cc is not found"):
        measure(path)


def test_missing_pin_fails(tmp_path):
    path = tiny(tmp_path, (".subckt tia in out pd vdd vss", ".subckt tia in pd vdd vss"))
    with pytest.raises(SignalNetError, match="out is not a port"):
        measure(path)


def test_net_without_capacitors_fails(tmp_path):
    path = tiny(tmp_path, ("Cw7 n2__y s3__m3 2f\n", ""), ("Cw11 s3__rs vss 3f\n", ""))
    with pytest.raises(SignalNetError, match="no wiring capacitor on s3"):
        measure(path)


# the list of open items

def misses(*keys):
    return [Figure(net, kind, 9.0, 1.0, "") for net, kind in keys]


def test_every_miss_with_its_row_passes(capsys):
    assert signal_nets.main([str(TINY), "--pending", str(MATCHING)]) == 0
    out = capsys.readouterr().out
    assert "n1   resistance" in out and "missed" in out
    assert "1 of 11 allowances missed, each with its own row" in out


def test_miss_without_its_row_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("\n".join(line for line in MATCHING.read_text().splitlines()
                                 if not line.startswith(CHECK)) + "\n")
    assert signal_nets.main([str(TINY), "--pending", str(pending)]) == 1
    assert f"has no row {CHECK}:n1:resistance" in capsys.readouterr().err


def test_row_without_its_miss_fails(tmp_path, capsys):
    path = tiny(tmp_path, ("Rw16 n1__c n1__m3 3", "Rw16 n1__c n1__m3 0.3"),
                ("Rw17 n1__e n1__m3 4", "Rw17 n1__e n1__m3 0.4"))
    assert signal_nets.main([str(path), "--pending", str(MATCHING)]) == 1
    assert "nothing misses under it" in capsys.readouterr().err


def test_cross_check_both_ways():
    figures = misses(("n1", "resistance"), ("g2", "capacitance"))
    rows = {f"{CHECK}:n1:resistance": "missed: 17.9 ohm", f"{CHECK}:g2:capacitance": "missed: 40.0 fF"}
    assert cross_check(figures, rows) == []
    assert cross_check(figures[:1], rows) == [f"the row {CHECK}:g2:capacitance stands, but nothing misses "
                                              "under it, so it must be removed"]
    assert cross_check(figures, dict(list(rows.items())[:1])) == [
        f"g2 misses its capacitance allowance and has no row {CHECK}:g2:capacitance"]


def test_row_without_the_figure_fails():
    figures = misses(("n1", "resistance"), ("g2", "capacitance"))
    rows = {f"{CHECK}:n1:resistance": "missed: 17.9 fF", f"{CHECK}:g2:capacitance": "missed, see the layout"}
    assert cross_check(figures, rows) == [f"the row {CHECK}:n1:resistance gives no figure in ohm",
                                          f"the row {CHECK}:g2:capacitance gives no figure in fF"]


def test_the_whole_check_row_counts_as_stale():
    rows = {CHECK: "not built: the allowances"}
    assert cross_check([], rows) == [f"the row {CHECK} stands, but nothing misses under it, so it must be removed"]


def test_rows_of_other_checks_and_comments_are_ignored():
    rows = pending_rows(MATCHING)
    assert set(rows) == {f"{CHECK}:n1:resistance"}
    assert rows[f"{CHECK}:n1:resistance"].startswith("missed: 2.49 ohm")


def test_missing_list_of_open_items_fails(tmp_path):
    with pytest.raises(SignalNetError, match="cannot read the list of open items"):
        pending_rows(tmp_path / "pending")
    assert signal_nets.main([str(TINY), "--pending", str(tmp_path / "pending")]) == 2
