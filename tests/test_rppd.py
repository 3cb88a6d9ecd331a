"""rppd arrays: geometry, netlist, parameters, the ratio bench and a hand check of the resistance."""

import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from horizon_rx.cells import catalogue
from horizon_rx.layout import LayoutError, write_gds
from horizon_rx.primitives.rppd import RppdArray

ROOT = Path(__file__).parents[1]
RF = "rppd_parallel_w1000_l2800_n4"
LOAD = "rppd_series_w500_l2000_n4"


def array(tech, connection="series", count=3, width=500, length=2000):
    return RppdArray(tech, width, length, count, connection)


def bodies(drawing):
    return sorted((shape.bbox() for shape in drawing.region("PolyRes").each()), key=lambda box: box.left)


def island(drawing, shape):
    """Index of the merged Metal1 polygon that holds a box."""
    center = db.Box(*shape).center()
    found = [index for index, polygon in enumerate(drawing.region("Metal1").each()) if polygon.inside(center)]
    assert len(found) == 1, shape
    return found[0]


def pin_island(drawing, port):
    layer, shape = drawing.pins[port]
    assert layer == "Metal1"
    return island(drawing, (shape.left, shape.bottom, shape.right, shape.top))


# geometry

@pytest.mark.parametrize("connection", ["series", "parallel"])
def test_units_and_dummies_are_drawn_at_size(tech, connection):
    cell = array(tech, connection, count=3, width=700, length=1500)
    found = bodies(cell.drawing)
    assert len(found) == 3 + 2
    assert {(box.width(), box.height()) for box in found} == {(700, 1500)}
    spaces = {right.left - left.right for left, right in zip(found, found[1:])}
    assert spaces == {tech.rule("Gat_b")}


def test_heads_are_contacted_at_the_salblock_rule(tech):
    cell = array(tech)
    drawing = cell.drawing
    salblock = only(drawing.region("SalBlock"))
    heads = drawing.region("GatPoly")
    assert heads.count() == 2 * 5
    bars = [shape.bbox() for shape in drawing.region("Cont").inside(heads).each()]
    assert len(bars) == 2 * 5
    for bar in bars:
        # Rppd.c is a minimum and a maximum
        distance = salblock.bottom - bar.top if bar.top <= salblock.bottom else bar.bottom - salblock.top
        assert distance == tech.rule("Rppd_c")
        assert bar.height() == tech.rule("CntB_a")
        assert bar.width() >= tech.rule("CntB_a1")
    assert (drawing.region("Cont").inside(heads) - heads.sized(-tech.rule("CntB_d"))).is_empty()
    assert (drawing.region("Cont").inside(heads) - drawing.region("Metal1").sized(-tech.rule("CntB_h1"))).is_empty()


def test_markers_cover_every_unit(tech):
    drawing = array(tech).drawing
    body = drawing.region("PolyRes")
    poly = body + drawing.region("GatPoly")
    salblock = drawing.region("SalBlock")
    extblock = drawing.region("EXTBlock")
    implant = drawing.region("pSD") - drawing.region("pSD").interacting(drawing.region("Activ"))
    assert (body - salblock).is_empty()
    assert (body.sized(tech.rule("Sal_c"), 0, 2) - salblock).is_empty()
    assert (poly.sized(tech.rule("Rppd_d")) - extblock).is_empty()
    assert (poly.sized(tech.rule("Rppd_b")) - implant).is_empty()
    assert drawing.region("RES").is_empty() and drawing.region("nSD").is_empty()


def test_ring_keeps_its_implant_clear_of_extblock(tech):
    drawing = array(tech).drawing
    ring_implant = drawing.region("pSD").interacting(drawing.region("Activ"))
    assert ring_implant.count() == 1
    assert ring_implant.separation_check(drawing.region("EXTBlock"), tech.rule("EXTB_c")).is_empty()
    assert drawing.region("Activ").interacting(drawing.region("GatPoly") + drawing.region("PolyRes")).is_empty()


@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_series_chain(tech, count):
    cell = array(tech, "series", count)
    drawing, row = cell.drawing, cell.row
    ring = pin_island(drawing, "vss")
    a, b = pin_island(drawing, "a"), pin_island(drawing, "b")
    assert len({a, b, ring}) == 3
    for end in ("bottom", "top"):
        assert island(drawing, row.pad(0, end)) == ring
        assert island(drawing, row.pad(count + 1, end)) == ring
    # from a, each unit's far head is the next unit's near head
    unit, end = 1, "bottom"
    assert island(drawing, row.pad(unit, end)) == a
    for _ in range(count - 1):
        far = "top" if end == "bottom" else "bottom"
        assert island(drawing, row.pad(unit, far)) == island(drawing, row.pad(unit + 1, far)) not in (a, b, ring)
        unit, end = unit + 1, far
    assert island(drawing, row.pad(unit, "top" if end == "bottom" else "bottom")) == b


def test_parallel_bars(tech):
    cell = array(tech, "parallel", 4)
    drawing, row = cell.drawing, cell.row
    a, b, ring = (pin_island(drawing, port) for port in ("a", "b", "vss"))
    assert len({a, b, ring}) == 3
    assert {island(drawing, row.pad(unit, "bottom")) for unit in cell.real()} == {a}
    assert {island(drawing, row.pad(unit, "top")) for unit in cell.real()} == {b}
    assert {island(drawing, row.pad(unit, end)) for unit in (0, 5) for end in ("bottom", "top")} == {ring}


def test_written_layers(tech, tmp_path, read_gds):
    cell = array(tech)
    write_gds(cell.drawing, tech, cell.cell, tmp_path / "rppd.gds")
    gds = read_gds(tmp_path / "rppd.gds")
    assert {(128, 0), (28, 0), (111, 0), (14, 0), (5, 0), (6, 0), (8, 0), (1, 0)} <= gds.layers()
    assert (24, 0) not in gds.layers()
    assert set(gds.texts(8, 25)) == {"a", "b", "vss"}


# netlist

def devices(text):
    """(name, end, end, body, model, params) of each X line."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=", 1) for field in fields[5:])
            found.append((*fields[:5], params))
    return found


def test_series_netlist(tech):
    cell = array(tech, "series", 3, 500, 2000)
    text = cell.subckt()
    assert text.splitlines()[0] == f".subckt {cell.cell} a b vss"
    assert [device[1:5] for device in devices(text)] == [
        ("a", "n1", "vss", "rppd"), ("n1", "n2", "vss", "rppd"), ("n2", "b", "vss", "rppd")]
    assert {tuple(device[5].items()) for device in devices(text)} == {(("w", "0.5u"), ("l", "2u"), ("m", "1"), ("b", "0"))}


def test_parallel_netlist(tech):
    cell = array(tech, "parallel", 4, 1000, 2800)
    found = devices(cell.subckt())
    assert [device[1:5] for device in found] == [("a", "b", "vss", "rppd")] * 4
    assert {(device[5]["w"], device[5]["l"]) for device in found} == {("1u", "2.8u")}


def test_netlist_lists_no_dummies_and_matches_the_drawing(tech):
    for connection in ("series", "parallel"):
        cell = array(tech, connection, 3, 700, 1500)
        found = devices(cell.subckt())
        assert len(found) == 3 == len(bodies(cell.drawing)) - 2
        assert {(device[5]["w"], device[5]["l"]) for device in found} == {("0.7u", "1.5u")}


def test_catalogue_holds_both_sizes(tech):
    cells = catalogue(tech)
    assert isinstance(cells[RF], RppdArray) and cells[RF].connection == "parallel"
    assert isinstance(cells[LOAD], RppdArray) and cells[LOAD].connection == "series"
    assert set(cells[RF].ports) == set(cells[RF].drawing.pins) == {"a", "b", "vss"}


# parameters

@pytest.mark.parametrize("kwargs, message", [
    ({"width": 495}, "unit width 495 nm is under 500 nm, the kit minimum"),
    ({"length": 495}, "unit length 495 nm is under 500 nm, the kit minimum"),
    ({"count": 0}, "at least one unit, got 0"),
    ({"count": -2}, "at least one unit, got -2"),
    ({"count": 2.5}, "at least one unit, got 2.5"),
    ({"count": True}, "at least one unit, got True"),
    ({"connection": "chain"}, "connection must be 'series' or 'parallel', not 'chain'"),
    ({"connection": None}, "connection must be 'series' or 'parallel', not 'None'"),
    ({"width": 502}, "unit width 502 nm is off the 5 nm grid"),
    ({"length": 1000.0}, "unit length must be a whole number of nm, not 1000.0"),
    ({"width": "1u"}, "unit width must be a whole number of nm, not '1u'"),
])
def test_bad_parameters_are_refused(tech, kwargs, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        RppdArray(tech, **kwargs)


def test_smallest_array_is_accepted(tech):
    cell = RppdArray(tech, 500, 500, 1, "series")
    assert len(devices(cell.subckt())) == 1
    assert len(bodies(cell.drawing)) == 3


# the ratio bench, run on stand-in cells

def run_deck(folder, cells):
    """Figures that the rppd deck prints at tt with the given cells; (figures, log)."""
    deck = (ROOT / "benches" / "rppd_ratio.sp").read_text()
    title, body = deck.split("\n", 1)
    ngspice = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted((ngspice / "osdi").glob("*.osdi"))))
    (folder / "run.sp").write_text(f"{title}\n.lib {ngspice / 'models' / 'cornerRES.lib'} res_typ\n.temp 27\n{cells}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}
    return figures, log


def ideal(rf, load):
    return (f".subckt {RF} a b vss\nR0 a b {rf}\n.ends {RF}\n"
            f".subckt {LOAD} a b vss\nR0 a b {load}\n.ends {LOAD}\n")


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    figures, log = run_deck(tmp_path_factory.mktemp("nominal"), ideal(200, 4700))
    return figures


def test_bench_reads_a_known_resistance(nominal):
    assert nominal["rf_r_ohm"] == pytest.approx(200, rel=1e-4)
    assert nominal["load_r_ohm"] == pytest.approx(4700, rel=1e-4)
    assert nominal["rf_ratio_pct"] == pytest.approx(100 * 200 / nominal["rf_r_kit_ohm"], rel=1e-4)
    assert nominal["load_ratio_pct"] == pytest.approx(100 * 4700 / nominal["load_r_kit_ohm"], rel=1e-4)


def spec_rows():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return [row for row in config["spec"] if row["figure"].startswith("rppd.")]


@pytest.mark.parametrize("row", spec_rows(), ids=lambda row: row["name"])
@pytest.mark.parametrize("bound", ["min", "max"])
def test_bench_just_past_each_limit(tmp_path, nominal, row, bound):
    figure = row["figure"].split(".", 1)[1]
    prefix = figure.split("_", 1)[0]
    kit = nominal[f"{prefix}_r_kit_ohm"]
    # 0.2% past the limit, outward
    step = 0.998 if bound == "min" else 1.002
    value = kit * row[bound] / 100 * step
    values = {"rf": nominal["rf_r_ohm"], "load": nominal["load_r_ohm"]} | {prefix: value}
    figures, log = run_deck(tmp_path, ideal(values["rf"], values["load"]))
    if bound == "min":
        assert figures[figure] < row["min"]
    else:
        assert figures[figure] > row["max"]


def test_open_array_voids_the_run(tmp_path, cases):
    figures, log = run_deck(tmp_path, (cases / "rppd_open.spice").read_text())
    assert "rf_r_ohm" not in figures and "rf_ratio_pct" not in figures
    assert "failed" in log
    assert figures["load_r_ohm"] == pytest.approx(4700, rel=1e-4)


@pytest.mark.parametrize("cells", [None, "rppd_garbled.spice"])
def test_missing_or_garbled_cells_print_no_figures(tmp_path, cases, cells):
    figures, log = run_deck(tmp_path, "" if cells is None else (cases / cells).read_text())
    assert not any(name.endswith(("_ratio_pct", "_r_ohm")) for name in figures)


# hand check

# Extracted resistances at tt, printed by
#   signoff sim signoff/primitives.toml rppd --corner tt
EXTRACTED_TT = {RF: 197.92, LOAD: 4671.3}


def hand_ohm(tech, cell):
    """Sheet resistance times squares plus two heads per unit, from the kit's rppd values."""
    kit = json.loads(tech.rule_file.read_text())["pcells"]
    sheet = float(kit["rppdG2_rspec"])      # ohm per square
    head = float(kit["rppd_rzspec"])        # ohm m, for each head
    width, length = cell.width * 1e-9, cell.length * 1e-9
    unit = sheet * length / width + 2 * head / width
    return unit * cell.count if cell.connection == "series" else unit / cell.count


def test_resistance_by_hand(tech):
    cells = catalogue(tech)
    # four units in parallel, each 2.8 squares of 260 ohm and two heads of 35 ohm
    # four units in series, each 4 squares of 260 ohm and two heads of 70 ohm
    assert hand_ohm(tech, cells[RF]) == pytest.approx(199.5)
    assert hand_ohm(tech, cells[LOAD]) == pytest.approx(4720)
    # The model's 12 nm of extra width, the contact share it leaves to
    # extraction, and Magic's wiring stay within 2% here.
    for name, measured in EXTRACTED_TT.items():
        assert measured == pytest.approx(hand_ohm(tech, cells[name]), rel=0.05), name


def only(region):
    assert region.count() == 1
    return next(region.each()).bbox()
