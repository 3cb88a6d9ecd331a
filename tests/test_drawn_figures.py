"""Figures of the 8 + 8 finger inverter pair against a hand calculation and against extraction."""

import math
from collections import defaultdict

import pytest

from horizon_rx.cells import catalogue
from horizon_rx.layout import write_gds
from horizon_rx.primitives.composite import Inverter, InverterPair, Transistor
from horizon_rx.primitives.mesh import SupplyMesh
from horizon_rx.primitives.cmim import CmimBank
from horizon_rx.primitives.rppd import RppdArray

CELL = "invpair_a8_b8_n5000_p5000_split"


@pytest.fixture(scope="module")
def pair(tech):
    cell = InverterPair(tech, 8, 8, 5000, 5000, 130, gates="split")
    assert cell.cell == CELL
    return cell


@pytest.fixture(scope="module")
def gds(tech, pair, tmp_path_factory, read_gds):
    path = tmp_path_factory.mktemp("gds") / f"{CELL}.gds"
    write_gds(pair.drawing, tech, CELL, path)
    return read_gds(path)


def gate_rows(gds):
    """Gate rectangles of the NMOS and PMOS rows, each sorted left to right."""
    gates = gds.region(5) & gds.region(1)
    well = gds.region(31)
    rows = {"sg13_lv_nmos": gates.outside(well), "sg13_lv_pmos": gates.inside(well)}
    assert sum(region.count() for region in rows.values()) == gates.count() > 0
    return {model: sorted((gate.bbox() for gate in region.each()), key=lambda box: box.left)
            for model, region in rows.items()}


def test_widths_by_hand(pair):
    # 8 fingers of 5 um for each device
    assert pair.widths_um() == {"A": (40.0, 40.0), "B": (40.0, 40.0)}


def test_drawn_gates_match_netlist(gds, pair, spice):
    netlist = spice(pair.subckt())
    for model, gates in gate_rows(gds).items():
        devices = [device for device in netlist.devices if device.model == model]
        real = gates[1:-1]
        # one dummy at each end of the row
        assert len(gates) == 18
        assert len(real) == sum(int(device.params["ng"]) for device in devices) == 16
        assert {gate.width() for gate in gates} == {130}
        assert {device.um("l") for device in devices} == {0.13}
        assert {gate.height() for gate in gates} == {5000}
        assert sum(gate.height() for gate in real) / 1000 == sum(device.um("w") for device in devices) == 80


def test_bbox_area_by_hand(gds, pair):
    # clearance, n-well ring, NW.e, well clearance, substrate ring, pSD past it
    rings = 0.40 + 0.30 + 0.24 + 0.60 + 0.30 + 0.10
    # W, Cnt.e plus margin to the first gate track, one track pitch, half a contact and half a poly pad
    tracks = 5.00 + 0.14 + 0.03 + 0.39 + 0.08 + 0.15
    left = -2 * 0.51 - 0.30 - rings
    right = 18 * 0.51 + 0.15 + 0.30 + rings
    # dummy gate pad below the NMOS row, then the substrate ring only
    bottom = -0.50 - 0.40 - 0.30 - 0.10
    # two output bars, the first on the Metal3 grid at least 0.40 um over the gate pads,
    # the well below the PMOS row, then the PMOS row mirrored and its dummy pad
    top = math.ceil((tracks + 0.40) / 0.41) * 0.41 + 0.41 + 0.80 + 0.24 + 0.30 + 0.40 + tracks + 0.50 + rings
    width, height = right - left, top - bottom
    assert (round(width, 3), round(height, 3)) == (14.83, 18.24)

    boundary = gds.region(189)
    assert boundary.count() == 1
    assert boundary.bbox() == gds.cell.bbox() == pair.drawing.bbox()
    assert boundary.area() / 1e6 == pytest.approx(width * height, abs=1e-6)
    assert boundary.area() / 1e6 == pytest.approx(270.4992, abs=1e-6)


def test_extracted_netlist_agrees(fixtures, spice, pair, gds):
    extracted = spice((fixtures / f"{CELL}.extracted.spice").read_text())
    netlist = spice(pair.subckt())
    assert extracted.name == CELL
    assert extracted.ports == netlist.ports
    assert len(extracted.devices) == sum(len(gates) for gates in gate_rows(gds).values()) == 36
    dummies = [device for device in extracted.devices if device.shorted]
    assert sorted(device.model for device in dummies) == ["sg13_lv_nmos"] * 2 + ["sg13_lv_pmos"] * 2
    extracted_widths = defaultdict(float)
    for device in extracted.devices:
        assert device.um("l") == pytest.approx(0.13)
        if not device.shorted:
            extracted_widths[(device.model, device.gate, device.body)] += device.um("w")
    expected = {(device.model, device.gate, device.body): device.um("w") for device in netlist.devices}
    assert extracted_widths == pytest.approx(expected)
    assert set(expected.values()) == {40.0}


def test_missing_fixture_fails_loudly(fixtures, spice):
    with pytest.raises(FileNotFoundError):
        spice((fixtures / "absent.extracted.spice").read_text())


@pytest.fixture(scope="module")
def cells(tech):
    return catalogue(tech)


@pytest.mark.parametrize("name", sorted(name for name, cell in catalogue().items() if not isinstance(cell, (RppdArray, CmimBank))))
def test_catalogue_gates_match_netlist(cells, spice, name):
    cell = cells[name]
    drawing = cell.drawing
    gates = [gate.bbox() for gate in (drawing.region("GatPoly") & drawing.region("Activ")).each()]
    devices = spice(cell.subckt()).devices
    rows = 2 if isinstance(cell, (InverterPair, Inverter)) else 2 * cell.count if isinstance(cell, SupplyMesh) else 1
    # one dummy at each end of a row, except in a device with its own source
    dummies = 0 if isinstance(cell, Transistor) else 2 * rows
    assert len(gates) == sum(int(device.params["ng"]) for device in devices) + dummies
    assert {gate.width() / 1000 for gate in gates} == {device.um("l") for device in devices}
    finger_widths = {round(1000 * device.um("w") / int(device.params["ng"])) for device in devices}
    assert {gate.height() for gate in gates} == finger_widths
