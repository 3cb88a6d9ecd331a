"""cap_cmim banks: geometry, subcircuit, parameter checks and the capacitance bench."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from horizon_rx.cells import catalogue
from horizon_rx.layout import LayoutError, write_gds
from horizon_rx.primitives.cmim import VMIM_SPACE, CmimBank, kit_capacitance
from horizon_rx.tech import Technology, TechnologyError

BENCH = Path(__file__).parent.parent / "benches" / "cmim_cap.sp"
CC = "cmim_w9100_l9100_2x2"

SHAPES = [(1145, 1145, 1, 1), (6000, 8000, 1, 2), (9100, 9100, 2, 2), (2000, 1500, 3, 2)]


def devices(text):
    """Ports and the two-terminal X lines of the one subcircuit in a netlist."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [line for line in lines if line[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise ValueError(f"expected one .subckt, found {len(heads)}")
    found = []
    for line in lines:
        if line[0][0] in "Xx":
            nodes = [field for field in line if "=" not in field]
            if len(nodes) != 4:
                raise ValueError(f"not a two-terminal device: {' '.join(line)}")
            found.append((nodes[1], nodes[2], nodes[3], dict(field.split("=", 1) for field in line if "=" in field)))
    return heads[0][2:], found


def microns(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    if not match:
        raise ValueError(f"'{value}' is not a length in um")
    return float(match.group(1))


# geometry

@pytest.mark.parametrize("width, length, rows, columns", SHAPES)
def test_units_and_their_spacing(tech, width, length, rows, columns):
    drawing = CmimBank(tech, width, length, rows, columns).drawing
    mim = drawing.region("MIM")
    assert mim.count() == rows * columns
    assert {(unit.bbox().width(), unit.bbox().height()) for unit in mim.each()} == {(width, length)}
    # MIM.b
    assert mim.space_check(tech.rule("Mim_b")).is_empty()
    if rows * columns > 1:
        assert not mim.space_check(tech.rule("Mim_b") + 5).is_empty()


@pytest.mark.parametrize("width, length, rows, columns", SHAPES)
def test_cuts_sit_inside_each_unit(tech, width, length, rows, columns):
    drawing = CmimBank(tech, width, length, rows, columns).drawing
    mim, cuts = drawing.region("MIM"), drawing.region("Vmim")
    size = tech.rule("TV1_a")
    assert {(cut.bbox().width(), cut.bbox().height()) for cut in cuts.each()} == {(size, size)}
    assert cuts.space_check(VMIM_SPACE).is_empty() and VMIM_SPACE >= tech.rule("TV1_b")
    # MIM.d and MIM.h
    assert (cuts.sized(tech.rule("Mim_d")) - mim).is_empty()
    assert mim.not_interacting(cuts).is_empty()
    per_unit = {cuts.interacting(db.Region(unit)).count() for unit in mim.each()}
    assert len(per_unit) == 1


def test_smallest_unit_holds_one_cut(tech):
    drawing = CmimBank(tech, 1145).drawing
    assert drawing.region("Vmim").count() == 1


@pytest.mark.parametrize("width, length, rows, columns", SHAPES)
def test_plates_enclose_the_units(tech, width, length, rows, columns):
    drawing = CmimBank(tech, width, length, rows, columns).drawing
    mim, cuts = drawing.region("MIM"), drawing.region("Vmim")
    bottom, top = drawing.region("Metal5"), drawing.region("TopMetal1")
    assert bottom.count() == top.count() == 1
    # MIM.c, TV1.d, TM1.a, MIM.e
    assert (mim.sized(tech.rule("Mim_c")) - bottom).is_empty()
    assert (cuts.sized(tech.rule("TV1_d")) - top).is_empty()
    assert top.width_check(tech.rule("TM1_a")).is_empty()
    assert (mim - top).is_empty()
    assert top.separation_check(mim, tech.rule("Mim_b")).is_empty()


def test_pins_sit_on_their_plates(tech):
    bank = CmimBank(tech, 9100, rows=2, columns=2)
    pins = bank.drawing.pins
    assert set(pins) == set(bank.ports) == {"top", "bot", "vss"}
    assert [pins[name][0] for name in ("top", "bot", "vss")] == ["TopMetal1", "Metal5", "Metal1"]
    top, bottom = bank.drawing.region("TopMetal1").bbox(), bank.drawing.region("Metal5").bbox()
    assert pins["top"][1] == top
    # the bottom plate's pin is the Metal5 below the TopMetal1 plate
    assert pins["bot"][1].bottom == bottom.bottom and pins["bot"][1].top == top.bottom
    assert pins["bot"][1].height() >= 1000


def test_ring_surrounds_the_bank(tech):
    bank = CmimBank(tech, 6000, 8000, 1, 2)
    drawing = bank.drawing
    ring = drawing.region("Activ")
    assert ring.count() == 1 and list(ring.each())[0].holes() == 1
    assert drawing.region("Metal5").bbox().enlarged(300, 300).inside(bank.ring.inner)


def test_gds_layers_and_labels(tech, tmp_path, read_gds):
    bank = CmimBank(tech, 6000, 8000, 1, 2)
    path = tmp_path / f"{bank.cell}.gds"
    write_gds(bank.drawing, tech, bank.cell, path)
    gds = read_gds(path)
    assert gds.region(36).count() == 2
    # (side - 2 MIM.d + space) // (TV1.a + space) gives 4 cuts along 6 um and 6 along 8 um
    assert gds.region(129).count() == 2 * 4 * 6
    assert set(gds.texts(126, 25)) == {"top"}
    assert set(gds.texts(67, 25)) == {"bot"}
    assert set(gds.texts(8, 25)) == {"vss"}
    # no TopVia1: the top plate is reached through Vmim only
    assert gds.region(125).is_empty()


# subcircuit

@pytest.mark.parametrize("width, length, rows, columns", SHAPES)
def test_one_kit_device_per_unit(tech, width, length, rows, columns):
    bank = CmimBank(tech, width, length, rows, columns)
    ports, found = devices(bank.subckt())
    assert ports == ["top", "bot", "vss"] == list(bank.ports)
    assert len(found) == rows * columns
    for plus, minus, model, params in found:
        # the kit's cap_cmim takes its top plate first
        assert (plus, minus, model) == ("top", "bot", "cap_cmim")
        assert (microns(params["w"]), microns(params["l"]), params["m"]) == (width / 1000, length / 1000, "1")
    drawn = bank.drawing.region("MIM").area() / 1e6
    assert sum(microns(p["w"]) * microns(p["l"]) for *_, p in found) == pytest.approx(drawn) == bank.area_um2()


def test_catalogue_banks(tech):
    banks = {name: cell for name, cell in catalogue(tech).items() if isinstance(cell, CmimBank)}
    assert set(banks) == {CC, "cmim_w6000_l8000_1x2", "cmim_w1145_l1145_1x1"}
    # the coupling capacitor, about 0.5 pF from its area alone
    assert banks[CC].drawn_capacitance_ff() == pytest.approx(496.86)
    for name, bank in banks.items():
        ports, found = devices(bank.subckt())
        assert len(found) == bank.drawing.region("MIM").count(), name


def test_garbled_subcircuit_fails_loudly(cases):
    with pytest.raises(ValueError, match="one .subckt"):
        devices((cases / "garbled.spice").read_text().replace(".subckt", "*"))
    with pytest.raises(ValueError, match="not a two-terminal device"):
        devices(".subckt c a b\nX1 a b c cap_cmim w=1u l=1u\n.ends c\n")


# parameters

@pytest.mark.parametrize("rows, columns", [(0, 1), (1, 0), (0, 0), (-1, 2)])
def test_bank_of_no_units_is_refused(tech, rows, columns):
    with pytest.raises(LayoutError, match=f"at least one unit, got {rows} x {columns}"):
        CmimBank(tech, 9100, rows=rows, columns=columns)


@pytest.mark.parametrize("rows", [1.5, "2", True, None])
def test_count_that_is_no_whole_number_is_refused(tech, rows):
    with pytest.raises(LayoutError, match="rows must be a whole number"):
        CmimBank(tech, 9100, rows=rows)


@pytest.mark.parametrize("width, length, message", [
    (1135, None, r"unit width 1135 nm is under the kit minimum of 1140 nm \(MIM.a\)"),
    (2000, 1135, r"unit length 1135 nm is under the kit minimum of 1140 nm \(MIM.a\)"),
    (1140, None, r"unit area 1.2996 um2 is under the kit minimum of 1.3 um2 \(MIM.f\)"),
    (75005, 75000, r"unit area 5625.38 um2 is over the kit maximum of 5625 um2 \(MIM.g\)"),
])
def test_unit_past_a_kit_limit_is_refused(tech, width, length, message):
    with pytest.raises(LayoutError, match=message):
        CmimBank(tech, width, length)


@pytest.mark.parametrize("width, length", [(1140, 1145), (1145, 1145), (1140, 2000), (75000, 75000)])
def test_unit_at_a_kit_limit_is_accepted(tech, width, length):
    bank = CmimBank(tech, width, length)
    assert bank.area_um2() >= 1.3


@pytest.mark.parametrize("width, message", [
    (9102, "unit width 9102 nm is off the 5 nm grid"),
    (9100.0, "unit width must be a whole number of nm, not 9100.0"),
    ("9100", "unit width must be a whole number of nm"),
    (9.1, "unit width must be a whole number of nm"),
])
def test_size_off_the_grid_is_refused(tech, width, message):
    with pytest.raises(LayoutError, match=message):
        CmimBank(tech, width)


# the kit's capacitance per area

def kit_with(root, cases, rules):
    klayout = root / "ihp-sg13g2" / "libs.tech" / "klayout"
    (klayout / "tech").mkdir(parents=True)
    (klayout / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
    shutil.copy(cases / "one_layer.lyp", klayout / "tech" / "sg13g2.lyp")
    shutil.copy(cases / rules, klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json")
    return Technology(pdk_root=root)


def test_kit_capacitance(tech):
    # cmim_caspec 1.5m F/m2 and cmim_cpspec 40p F/m in the kit's PCell table
    assert kit_capacitance(tech) == pytest.approx((1.5, 0.04))


@pytest.mark.parametrize("rules, message", [
    ("one_rule.json", "has no cmim_caspec and cmim_cpspec"),
    ("garbled_caspec.json", "'1.5 fF per um2' is not a number with an SI prefix"),
])
def test_missing_or_garbled_capacitance_fails(tmp_path, cases, rules, message):
    with pytest.raises(TechnologyError, match=message):
        kit_capacitance(kit_with(tmp_path, cases, rules))


# the capacitance bench on the extracted netlist

def run_bench(tech, tmp_path, netlist):
    """The bench deck at the kit's typical capacitors, with its figures; None for a failed one."""
    title, *body = BENCH.read_text().splitlines()
    models = tech.root / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    deck = [title, f".lib {models} cap_typ", f".include {netlist}", *body]
    tmp_path.mkdir(exist_ok=True)
    (tmp_path / "bench.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120, env=environment)
    figures = {}
    for line in (run.stdout + run.stderr).splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match:
            value = match.group(2)
            figures[match.group(1)] = None if value == "failed" else float(value)
    return run.returncode, figures


def test_capacitance_against_hand_calculation(tech, tmp_path, fixtures):
    # 4 units of 9.1 um by 9.1 um at 1.5 fF/um2, the kit's cmim_caspec in
    # sg13g2_tech_mod.json and its cap_carea at cap_typ in cornerCAP.lib
    hand = 4 * 9.1 * 9.1 * 1.5
    assert hand == pytest.approx(496.86)
    code, figures = run_bench(tech, tmp_path, fixtures / f"{CC}.extracted.spice")
    assert code == 0
    assert figures["c_drawn_ff"] == pytest.approx(hand)
    # the perimeter term and plate overlap add about 2%, a missing unit takes 25%
    assert figures["c_ff"] == pytest.approx(hand, rel=0.04)
    assert figures["ratio_pct"] == pytest.approx(100 * figures["c_ff"] / hand, rel=1e-5)
    assert 0.3 < figures["bottom_pct"] < 3


def test_open_bank_fails_the_bench(tech, tmp_path, cases):
    code, figures = run_bench(tech, tmp_path, cases / "cmim_open.spice")
    assert figures["c_ff"] is None
    assert figures["ratio_pct"] is None and figures["bottom_pct"] is None


def test_smallest_capacitance_the_bench_finds(tech, tmp_path, cases):
    code, figures = run_bench(tech, tmp_path / "over", cases / "cmim_tenth_fF_over.spice")
    assert figures["c_ff"] == pytest.approx(0.11, rel=1e-3)
    code, figures = run_bench(tech, tmp_path / "under", cases / "cmim_tenth_fF_under.spice")
    assert figures["c_ff"] is None


def test_bank_with_no_substrate_fails_the_bench(tech, tmp_path, cases):
    code, figures = run_bench(tech, tmp_path, cases / "cmim_no_substrate.spice")
    assert figures["c_ff"] == pytest.approx(506.3, abs=1)
    assert figures["c_bottom_ff"] is None and figures["bottom_pct"] is None


def test_garbled_netlist_fails_the_bench(tech, tmp_path, cases):
    code, figures = run_bench(tech, tmp_path, cases / "garbled.spice")
    assert "c_ff" not in figures or figures["c_ff"] is None
