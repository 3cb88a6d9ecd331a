"""The ring check on small drawn pairs, on files it cannot use, and on a built tia against its generator."""

import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from horizon_rx.blocks import tia
from horizon_rx.checks.rings import check, main
from horizon_rx.layout import write_gds

from ring_layouts import GRID, RING_WIDTH, SIDES, Plan, draw, inner_box, write

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^(substrate|nwell)\s+(.+?), (?:box (\S+) (\S+) (\S+) (\S+) um|no box)$")


def run(arguments, capsys):
    """Exit code and {ring: (state, box in nm or None)} of one run of the check."""
    code = main([str(argument) for argument in arguments])
    return code, parse(capsys.readouterr().out)


def parse(text):
    rings = {}
    for line in text.splitlines():
        match = LINE.match(line)
        assert match, f"unexpected line: {line}"
        corners = match.group(3, 4, 5, 6)
        box = None if corners[0] is None else tuple(round(float(value) * 1000) for value in corners)
        rings[match.group(1)] = (match.group(2), box)
    return rings


def corners(box):
    return (box.left, box.bottom, box.right, box.top)


@pytest.fixture
def drawn(tmp_path, tech):
    def make(**options):
        folder = tmp_path / "pair"
        folder.mkdir(exist_ok=True)
        return write(folder, tech, Plan(**options))
    return make


# closed rings

def test_closed_pair_passes(drawn, capsys):
    gds, places = drawn()
    code, rings = run([gds, places], capsys)
    assert code == 0
    assert rings == {
        "substrate": ("closed", corners(inner_box(Plan(), "substrate"))),
        "nwell": ("closed", corners(inner_box(Plan(), "nwell"))),
    }


def test_module_runs_from_the_command_line(drawn):
    gds, places = drawn()
    result = subprocess.run([sys.executable, "-m", "horizon_rx.checks.rings", str(gds), str(places)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert set(parse(result.stdout)) == {"substrate", "nwell"}


# broken rings

@pytest.mark.parametrize("side", SIDES)
def test_gap_of_one_grid_step_fails(drawn, capsys, side):
    gds, places = drawn(gap=("substrate", side))
    code, rings = run([gds, places], capsys)
    assert code == 1
    assert rings["substrate"] == ("diffusion open", None)
    assert rings["nwell"][0] == "closed"


def test_gap_is_one_grid_step(tech):
    layout = draw(tech, Plan(gap=("substrate", "left")))
    shapes = layout.cell("ring_substrate").shapes(layout.layer(*tech.layer("Activ")))
    pieces = [shape.polygon for shape in shapes.each()]
    assert len(pieces) == 1 and pieces[0].holes() == 0
    inner = inner_box(Plan(), "substrate")
    whole = inner.enlarged(RING_WIDTH, RING_WIDTH).area() - inner.area()
    assert whole - pieces[0].area() == GRID * RING_WIDTH


def test_metal_open_over_closed_diffusion_fails(drawn, capsys):
    gds, places = drawn(gap=("substrate", "top"), gap_layers=("Metal1",))
    code, rings = run([gds, places], capsys)
    assert code == 1
    assert rings["substrate"] == ("Metal1 open", corners(inner_box(Plan(), "substrate")))


def test_diffusion_open_under_closed_metal_fails(drawn, capsys):
    gds, places = drawn(gap=("substrate", "top"), gap_layers=("Activ",))
    code, rings = run([gds, places], capsys)
    assert code == 1
    assert rings["substrate"] == ("diffusion open", None)


def test_ring_around_one_device_fails(drawn, capsys):
    gds, places = drawn(substrate_around="M1")
    code, rings = run([gds, places], capsys)
    assert code == 1
    assert rings["substrate"] == ("encloses M1 but not M2", corners(inner_box(Plan(substrate_around="M1"), "substrate")))
    assert rings["nwell"][0] == "closed"


@pytest.mark.parametrize("broken", ["substrate", "nwell"])
@pytest.mark.parametrize("order", [("substrate", "nwell"), ("nwell", "substrate")])
def test_one_broken_ring_of_two_fails_in_either_order(drawn, capsys, broken, order):
    gds, places = drawn(rings=order, gap=(broken, "right"))
    code, rings = run([gds, places], capsys)
    assert code == 1
    assert list(rings) == ["substrate", "nwell"]
    assert rings[broken] == ("diffusion open", None)
    other = "nwell" if broken == "substrate" else "substrate"
    assert rings[other][0] == "closed"


@pytest.mark.parametrize("missing", ["substrate", "nwell"])
def test_missing_ring_fails(drawn, capsys, missing):
    gds, places = drawn(rings=tuple(kind for kind in ("substrate", "nwell") if kind != missing))
    code, rings = run([gds, places], capsys)
    assert code == 1
    assert rings[missing] == ("missing", None)


@pytest.mark.parametrize("corners_too, state", [
    (False, re.compile(r"left side without contacts for \d+\.\d{3} um")),
    (True, re.compile(r"no contacts on the left side")),
])
def test_contacts_missing_along_one_side_fails(drawn, capsys, corners_too, state):
    gds, places = drawn(bare=("substrate", "left"), bare_corners=corners_too)
    code, rings = run([gds, places], capsys)
    assert code == 1
    assert state.fullmatch(rings["substrate"][0])
    assert rings["nwell"][0] == "closed"


# files the check cannot use

def test_missing_gds_fails(drawn, capsys, tmp_path):
    _, places = drawn()
    code = main([str(tmp_path / "absent.gds"), str(places)])
    assert code == 2
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["truncated", "text"])
def test_garbled_gds_fails(drawn, capsys, damage):
    gds, places = drawn()
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2] if damage == "truncated" else b"not a layout\n" * 40)
    code = main([str(gds), str(places)])
    assert code == 2
    assert "cannot be read" in capsys.readouterr().err


def test_second_top_cell_fails(drawn, capsys):
    gds, places = drawn()
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("stray")
    layout.write(str(gds))
    assert main([str(gds), str(places)]) == 2
    assert "2 top cells" in capsys.readouterr().err


def test_missing_instance_fails(drawn, capsys):
    gds, places = drawn()
    code = main([str(gds), str(places), "--instance", "absent"])
    assert code == 2
    assert "places no instance named absent" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "{", '{"input": {"box": [0, 0, 10]}}', '{"input": {"box": [10, 0, 0, 10]}}'])
def test_unusable_places_fail(drawn, text):
    gds, places = drawn()
    places.write_text(text)
    assert main([str(gds), str(places)]) == 2


def test_missing_layer_fails(drawn, capsys, tech):
    gds, places = drawn()
    layout = db.Layout()
    layout.read(str(gds))
    layout.delete_layer(layout.find_layer(*tech.layer("Cont")))
    layout.write(str(gds))
    assert main([str(gds), str(places)]) == 2
    assert "no Cont layer" in capsys.readouterr().err


def test_instance_without_the_pair_fails(drawn, capsys):
    gds, places = drawn()
    entry = json.loads(places.read_text())
    entry["input"]["box"] = [-5000, -5000, -4000, -4000]
    places.write_text(json.dumps(entry))
    assert main([str(gds), str(places)]) == 2
    assert "holds no NMOS gate" in capsys.readouterr().err


# the built front-end against its generator

@pytest.fixture(scope="module")
def built_tia(tech, tmp_path_factory):
    drawing, floor = tia.layout(tech)
    folder = tmp_path_factory.mktemp("tia")
    write_gds(drawing, tech, "tia", folder / "tia.gds")
    (folder / "tia_places.json").write_text(json.dumps(tia.places(floor)) + "\n")
    return folder / "tia.gds", folder / "tia_places.json", floor


def _placed_inner(ring, item):
    """A ring's inner box after the instance's mirror and move."""
    inner = ring.inner
    bottom, top = (-inner.top, -inner.bottom) if item.mirror else (inner.bottom, inner.top)
    return (inner.left + item.x, bottom + item.y, inner.right + item.x, top + item.y)


def test_built_tia_rings_match_the_generator(built_tia):
    gds, places, floor = built_tia
    result = subprocess.run([sys.executable, "-m", "horizon_rx.checks.rings", str(gds), str(places)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rings = parse(result.stdout)

    item = next(item for item in floor.placed if item.name == "input")
    inverter = item.cell
    expected = {"substrate": _placed_inner(inverter.ring, item), "nwell": _placed_inner(inverter.well, item)}
    for name, box in expected.items():
        state, found = rings[name]
        assert state == "closed"
        assert all(abs(a - b) <= GRID for a, b in zip(found, box)), (name, found, box)


def test_check_function_agrees_with_the_command(built_tia, capsys):
    gds, places, _ = built_tia
    rings = check(gds, places)
    code, printed = run([gds, places], capsys)
    assert code == 0
    assert {ring.name: (ring.state, corners(ring.inner)) for ring in rings} == printed
