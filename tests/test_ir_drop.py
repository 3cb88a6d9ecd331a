import re
from pathlib import Path

import pytest

from horizon_rx.measure import ir_drop, source_wiring
from horizon_rx.measure.ir_drop import (GROUPS, Drop, IrDropError, Product, Report, Terminal, drops, misses,
                                        printed, value, worst)
from horizon_rx.sizing.simulate import header

CASES = Path(__file__).parent / "cases"
DECK = (CASES / "ir_drop_tiny" / "deck.sp").read_text()
CELLS = (CASES / "source_wiring_tiny.spice").read_text()


def report(group=None, millivolts=(), gm_r=0.01):
    """Every terminal group at 1 mV, `group` with the drops `millivolts`, and one gm·R."""
    found = []
    for name in GROUPS[:6]:
        values = millivolts if name == group else (1.0,)
        found.extend(Drop(Terminal(name, f"x{index}", f"vss__n{index}"), mv) for index, mv in enumerate(values))
    return Report(found, [Product("M1", "vss-m1", gm_r, 1.0)], [], {})


# limits

def test_drop_just_under_the_limit_passes():
    assert misses(report("M1 sources", (4.99,))) == []


def test_drop_just_past_the_limit_fails():
    found = misses(report("M1 sources", (5.01,)))
    assert len(found) == 1 and "M1 sources: 5.01 mV" in found[0]


def test_drop_past_the_limit_the_other_way_fails():
    assert "-5.01 mV" in misses(report("sink sources", (-5.01,)))[0]


@pytest.mark.parametrize("group", ["M4 drain", "RL vdd end", "Rs vss end"])
def test_drop_at_a_terminal_that_is_no_source_is_reported_not_bound(group):
    assert misses(report(group, (8.0,))) == []


def test_gm_r_just_under_the_limit_passes():
    assert misses(report(gm_r=0.0199)) == []


def test_gm_r_just_past_the_limit_fails():
    found = misses(report(gm_r=0.0201))
    assert len(found) == 1 and "gm·R 0.0201" in found[0]


def loop_report(rs_parts, cs_parts, gm=8e-3):
    """A report whose products are M3's two loops, each from its two parts in ohms."""
    found = report()
    found.products = [Product("M3", key, gm, sum(parts), tuple(zip(names, parts)))
                      for key, names, parts in (("m3-rs-vss", ("m3-rs", "vss-rs"), rs_parts),
                                                ("m3-cs-vss", ("m3-cs", "vss-cs"), cs_parts))]
    return found


def test_loop_just_past_the_limit_fails_though_each_part_is_under():
    # 8 mS over 1.26 + 1.26 ohm is 0.02016, while each part alone gives 0.0101
    found = misses(loop_report((1.0, 1.0), (1.26, 1.26)))
    assert len(found) == 1 and "M3 over m3-cs-vss: gm·R 0.0202" in found[0]
    assert misses(loop_report((1.0, 1.0), (1.24, 1.24))) == []


def test_the_loop_over_its_limit_is_named_in_either_order():
    for rs, cs, named in (((3.0, 0.5), (1.0, 0.5), "m3-rs-vss"), ((1.0, 0.5), (3.0, 0.5), "m3-cs-vss"),
                          ((0.5, 3.0), (0.5, 1.0), "m3-rs-vss"), ((0.5, 1.0), (0.5, 3.0), "m3-cs-vss")):
        found = misses(loop_report(rs, cs))
        assert len(found) == 1 and f"over {named}:" in found[0]


def test_loop_product_from_measured_rows():
    rows = source_wiring.measure(source_wiring.parse(CELLS, "tiny"))
    found = ir_drop.product("M3", "m3-cs-vss", 8e-3, rows)
    ohms = {row.path.key: row.ohms for row in rows}
    assert found.ohms == pytest.approx(ohms["m3-cs"] + ohms["vss-cs"], rel=1e-12)
    assert found.value == pytest.approx(8e-3 * found.ohms)
    with pytest.raises(IrDropError, match="vdd-nowhere"):
        ir_drop.product("M1", "vdd-nowhere", 8e-3, rows)


def test_worst_drop_is_picked_in_either_order():
    for order in ((1.0, 6.0), (6.0, 1.0)):
        found = misses(report("sink sources", order))
        assert len(found) == 1 and "6.00 mV" in found[0]
    for order in ((-1.0, 3.0), (3.0, -1.0)):
        assert worst([Drop(None, mv) for mv in order], lambda item: item.millivolts).millivolts == 3.0


def test_missing_group_is_a_miss():
    found = report()
    found.drops = [drop for drop in found.drops if drop.terminal.group != "RL vdd end"]
    assert misses(found) == ["no terminal of RL vdd end was measured"]


def test_no_product_is_a_miss():
    found = report()
    found.products = []
    assert misses(found) == ["no gm·R was measured"]


# inputs

def test_drops_are_taken_from_each_pin_in_its_sense():
    terminals = [Terminal("M2 sources", "x3", "vdd__a"), Terminal("M1 sources", "x1", "vss__a")]
    voltages = {"vdd": "v(vdd)", "vss": None, "vdd__a": "v(xdut.vdd__a)", "vss__a": "v(xdut.vss__a)"}
    results = {"v(vdd)": 1.2, "v(xdut.vdd__a)": 1.19, "v(xdut.vss__a)": 0.004}
    found = [drop.millivolts for drop in drops(terminals, voltages, results)]
    assert found == pytest.approx([10.0, 4.0])


def test_garbled_and_missing_figures_fail():
    results = printed("v(xdut.a) = 1.5e-3\nv(xdut.b) = 2.0e-3x\n@n.xdut.x1.nsg13_lv_nmos[gm] = 1e-3\n")
    assert value(results, "v(xdut.a)") == 1.5e-3
    assert value(results, "@n.xdut.x1.nsg13_lv_nmos[gm]") == 1e-3
    with pytest.raises(IrDropError, match=r"printed no v\(xdut.b\)"):
        value(results, "v(xdut.b)")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(IrDropError, match="has no run.sp"):
        ir_drop.measure(tmp_path, tmp_path / "out")
    assert ir_drop.main([str(tmp_path), str(tmp_path / "out")]) == 1


def test_deck_without_the_cells_fails():
    netlist = ir_drop.source_wiring.parse(CELLS)
    with pytest.raises(IrDropError, match="does not include cells.spice"):
        ir_drop.deck(DECK.replace(".include cells.spice", ""), netlist, [])


def test_deck_with_two_instances_fails():
    netlist = ir_drop.source_wiring.parse(CELLS)
    doubled = DECK.replace("Xdut ", "Xtwo in out pd vdd 0 n1 g2 nb tia\nXdut ")
    with pytest.raises(IrDropError, match="instantiates tia 2 times"):
        ir_drop.deck(doubled, netlist, [])


def test_unclosed_control_block_fails():
    with pytest.raises(IrDropError, match="does not close"):
        ir_drop.without_control(DECK.replace(".endc", ""))


def test_command_fails_on_a_missed_limit(monkeypatch, capsys):
    monkeypatch.setattr(ir_drop, "measure", lambda *arguments: report("M2 sources", (7.0,)))
    assert ir_drop.main(["run", "out"]) == 1
    assert "M2 sources: 7.00 mV" in capsys.readouterr().err
    monkeypatch.setattr(ir_drop, "measure", lambda *arguments: report())
    assert ir_drop.main(["run", "out", "--every"]) == 0
    listing = capsys.readouterr().out
    assert "RL vdd end" in listing and "within the limits" in listing


# operating point of the small front-end

def run(tmp_path, label, **parameters):
    folder = tmp_path / label
    folder.mkdir()
    deck = DECK
    for name, number in parameters.items():
        deck = re.sub(rf"\b{name}=[0-9.]+", f"{name}={number}", deck)
    (folder / "run.sp").write_text("Small front-end\n" + header("tt") + deck)
    (folder / "cells.spice").write_text(CELLS)
    return ir_drop.measure(folder, folder / "out")


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    return run(tmp_path_factory.mktemp("ir_drop"), "tt")


def test_drops_against_resistance_times_current(tiny):
    """Each current has its own wire to the pin, except that Rs returns M3's current
    through the sink's 3 ohm, so the sink's source sits (I_sink + I_M3) x 3 ohm up."""
    at = {group: worst(members, lambda item: item.millivolts).millivolts
          for group, members in ir_drop.grouped(tiny.drops)}
    amperes = tiny.amperes
    assert at["M2 sources"] == pytest.approx(5e3 * amperes["M2"], rel=1e-4)
    assert at["sink sources"] == pytest.approx(3e3 * (amperes["sink"] + amperes["M3"]), rel=1e-4)
    assert at["sink sources"] > 1.5 * 3e3 * amperes["sink"]
    assert at["Rs vss end"] == pytest.approx(at["sink sources"] + 1e3 * amperes["M3"], rel=1e-4)
    m1 = next(current for current in tiny.currents if current.device == "M1")
    assert m1.ohms == pytest.approx(5.0) and m1.weighted_mv == pytest.approx(m1.expected_mv, rel=1e-4)


def test_gm_against_a_step_of_the_gate(tmp_path, tiny):
    """A 1 mV step either side of each gate, with the drains held, moves the drain current by
    gm / (1 + gm R) per volt, R being the source wiring (10 ohm a finger of M1, 5 ohm for M2)."""
    gm = {product.device: product.gm for product in tiny.products}
    low, high = run(tmp_path, "low", vin=0.649, vg2=0.451), run(tmp_path, "high", vin=0.651, vg2=0.449)
    for device, ohms in (("M1", 5.0), ("M2", 5.0)):
        step = (high.amperes[device] - low.amperes[device]) / 2e-3
        assert step == pytest.approx(gm[device] / (1 + gm[device] * ohms), rel=0.01)
    assert tiny.amperes["M1"] > 0 and gm["M1"] > 1e-3
