"""Subcircuits written from the primitives' parameters."""

import pytest

from horizon_rx.cells import catalogue
from horizon_rx.primitives.composite import InverterPair, RingedDevice, Transistor
from horizon_rx.primitives.mos import um
from horizon_rx.primitives.cmim import CmimBank
from horizon_rx.primitives.rppd import RppdArray


@pytest.fixture(scope="module")
def cells(tech):
    return catalogue(tech)


def test_um_values():
    assert [um(40_000), um(130), um(2_500), um(135)] == ["40u", "0.13u", "2.5u", "0.135u"]


@pytest.mark.parametrize("kind, model, ports, body", [
    ("nmos", "sg13_lv_nmos", ["d", "g", "vss"], "vss"),
    ("pmos", "sg13_lv_pmos", ["d", "g", "vdd", "vss"], "vdd"),
])
def test_ringed_device(tech, spice, kind, model, ports, body):
    cell = RingedDevice(tech, kind, 2500, 6, 500)
    netlist = spice(cell.subckt())
    assert netlist.name == cell.cell
    assert netlist.ports == ports == list(cell.ports)
    [device] = netlist.devices
    assert (device.drain, device.gate, device.source, device.body) == ("d", "g", body, body)
    assert device.model == model
    assert device.params == {"w": "15u", "l": "0.5u", "ng": "6", "m": "1"}


@pytest.mark.parametrize("gates, ports", [
    ("common", ["a", "b", "ya", "yb", "vdd", "vss"]),
    ("split", ["an", "ap", "bn", "bp", "ya", "yb", "vdd", "vss"]),
])
def test_inverter_pair(tech, spice, gates, ports):
    cell = InverterPair(tech, 4, 2, 1000, 2500, 130, pattern="ABA", gates=gates)
    netlist = spice(cell.subckt())
    assert netlist.ports == ports == list(cell.ports)
    found = {(device.model, device.drain, device.source, device.body): device for device in netlist.devices}
    assert len(found) == len(netlist.devices) == 4
    expected = {
        ("sg13_lv_nmos", "ya", "vss", "vss"): ("an", "4u", "4"),
        ("sg13_lv_nmos", "yb", "vss", "vss"): ("bn", "2u", "2"),
        ("sg13_lv_pmos", "ya", "vdd", "vdd"): ("ap", "10u", "4"),
        ("sg13_lv_pmos", "yb", "vdd", "vdd"): ("bp", "5u", "2"),
    }
    for key, (gate, width, fingers) in expected.items():
        device = found[key]
        assert device.gate == (gate if gates == "split" else gate[0])
        assert device.params == {"w": width, "l": "0.13u", "ng": fingers, "m": "1"}


def test_inverter_pair_drops_its_dummies(tech, spice):
    cell = InverterPair(tech, 8, 8, 5000, 5000, 130, gates="split")
    netlist = spice(cell.subckt())
    drawn_gates = sum(len(row.gates) for row in cell.rows.values())
    assert drawn_gates == 2 * (16 + 2)
    assert sum(int(device.params["ng"]) for device in netlist.devices) == 32
    assert not any(device.shorted for device in netlist.devices)


def test_every_catalogue_netlist(cells, spice):
    for name, cell in cells.items():
        if isinstance(cell, (RppdArray, CmimBank)):
            continue
        netlist = spice(cell.subckt())
        assert netlist.name == name
        assert netlist.ports == list(cell.ports) and set(cell.ports) == set(cell.drawing.pins), name
        for device in netlist.devices:
            assert device.model in ("sg13_lv_nmos", "sg13_lv_pmos"), name
            assert device.params["m"] == "1", name
            assert device.body == ("vss" if device.model == "sg13_lv_nmos" else "vdd"), name
            assert not device.shorted, name
            fingers = int(device.params["ng"])
            assert fingers >= 1
            assert device.um("w") / fingers <= 10.0


def test_garbled_netlist_fails_loudly(cases, spice):
    with pytest.raises(ValueError, match="one .subckt and one .ends"):
        spice((cases / "garbled.spice").read_text())
    with pytest.raises(ValueError, match="no devices"):
        spice(".subckt empty a\n.ends empty\n")


@pytest.mark.parametrize("kind, model, ports, body", [
    ("nmos", "sg13_lv_nmos", ["d", "g", "s", "vss"], "vss"),
    ("pmos", "sg13_lv_pmos", ["d", "g", "s", "vdd", "vss"], "vdd"),
])
def test_transistor_keeps_its_source_apart(tech, spice, kind, model, ports, body):
    cell = Transistor(tech, kind, 2000, 4, 130)
    netlist = spice(cell.subckt())
    assert netlist.ports == ports == list(cell.ports)
    [device] = netlist.devices
    assert (device.drain, device.gate, device.source, device.body) == ("d", "g", "s", body)
    assert device.model == model and device.params["w"] == "8u"
    # the source pin is on the row's rail, apart from the ring's pin
    assert set(cell.drawing.pins) == set(ports)
    assert cell.drawing.pins["s"][1] != cell.drawing.pins["vss"][1]
