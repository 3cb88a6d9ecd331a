"""The signal tier's fixed paths and each signal net's resistance against its allowance."""

from pathlib import Path

import pytest

from horizon_rx.blocks import tia
from horizon_rx.measure import source_wiring
from horizon_rx.primitives.composite import Inverter, Transistor

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "signoff" / "tia" / "netlists" / "tia.spice"


@pytest.fixture(scope="module")
def floor(tech):
    return tia.layout(tech)[1]


def items(floor):
    return {item.name: item for item in floor.placed}


def drawn(floor, net, layer):
    return [shape for name, shape, owner in floor.drawn if owner == net and name == layer]


# layout

def test_in_runs_on_one_sheet_from_rf_to_the_gate_pad(floor):
    found = items(floor)
    end, gate = found["rf"].pin("b")[1], found["input"].pin("gn")[1]
    assert any(sheet.overlaps(end) and sheet.overlaps(gate) for sheet in drawn(floor, "in", "Metal2"))


def test_g2_reaches_m2_from_cc_without_a_channel(floor):
    found = items(floor)
    plate, gate = found["cc"].pin("bot")[1], found["input"].pin("gp")[1]
    strap = [shape for shape in drawn(floor, "g2", "Metal5") if shape.overlaps(gate)]
    assert strap and min(shape.left for shape in strap) < plate.right
    assert not [key for key in floor.tracks if key[1] == "g2"]


def test_out_pin_sits_over_m4_source(floor):
    layer, pin = floor.drawing.pins["out"]
    rail = items(floor)["m4"].pin("s")[1]
    assert layer == "Metal3" and rail.contains(pin.center())


@pytest.mark.parametrize("cell", [Inverter, Transistor])
def test_gate_pads_hold_the_cuts_asked_for(tech, cell):
    arguments = {"straps": True, "rail_width": 1110}
    if cell is Inverter:
        arguments.update(width_n=4000, fingers_n=8, width_p=3375, fingers_p=8)
        ports = ("gn", "gp")
    else:
        arguments.update(kind="nmos", width=4000, fingers=8, gate_pin="left")
        ports = ("g",)
    one, four = cell(tech, **arguments), cell(tech, **arguments, gate_cuts=4)
    assert four.cell == one.cell + "_gc4"
    for port in ports:
        for device, count in ((one, 1), (four, 4)):
            pad = device.drawing.pins[port][1]
            cuts = [shape for layer, shape in device.drawing.rects if layer == "Via1" and pad.contains(shape.center())]
            assert len(cuts) == count


# resistance between kept terminals

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _mos(netlist, gate, ends):
    return [device for device in netlist.devices if device.model in MOS
            and source_wiring.net_of(device.nodes[1]) == gate
            and {source_wiring.net_of(device.nodes[0]), source_wiring.net_of(device.nodes[2])} == set(ends)]


def _gates(devices):
    return {device.nodes[1] for device in devices}


def _ends(devices, net):
    return {node for device in devices for node in (device.nodes[0], device.nodes[2])
            if source_wiring.net_of(node) == net}


def _plate(netlist, model, nets, net):
    return {node for device in netlist.devices if device.model == model
            and {source_wiring.net_of(node) for node in device.nodes[:2]} == set(nets)
            for node in device.nodes[:2] if source_wiring.net_of(node) == net}


def _terminals(netlist):
    """(net, first end, second end) of each path by name."""
    m1, m2 = _mos(netlist, "in", ("n1", "vss")), _mos(netlist, "g2", ("n1", "vdd"))
    m3, m4 = _mos(netlist, "n1", ("n2", "s3")), _mos(netlist, "n2", ("vdd", "out"))
    return {
        "in, pin to M1's gates": ("in", {"in"}, _gates(m1)),
        "in, M1's gates to Rf": ("in", _gates(m1), _plate(netlist, "rppd", ("in", "n1"), "in")),
        "n1, drains to M3's gates": ("n1", _ends(m1 + m2, "n1"), _gates(m3)),
        "g2, Cc's plate to M2's gates": ("g2", _plate(netlist, "cap_cmim", ("in", "g2"), "g2"), _gates(m2)),
        "n2, M3's drains to M4's gates": ("n2", _ends(m3, "n2"), _gates(m4)),
        "out, M4's sources to the pin": ("out", _ends(m4, "out"), {"out"}),
    }


def _over(reason):
    return pytest.mark.xfail(strict=True, reason=reason)


# the plan's allowances in ohm; the paths over theirs are listed misses of the redraw
ALLOWANCES = [
    pytest.param("in, pin to M1's gates", 4.0, marks=_over(
        "about 8.9 ohm: the gate contacts, the Metal1 gate track and the pad's four Via1 cuts hold about 5 ohm "
        "inside the input stage")),
    pytest.param("in, M1's gates to Rf", 4.0, marks=_over(
        "about 12.8 ohm: Rf's 1 um head holds one contact bar of about 8.5 ohm")),
    pytest.param("n1, drains to M3's gates", 2.0, marks=_over(
        "about 7.1 ohm: the drain comb and M3's gate contacts, track and pad")),
    pytest.param("g2, Cc's plate to M2's gates", 10.0, marks=_over(
        "about 10.6 ohm: eight cuts a level under M2's gate pad and the gate access")),
    pytest.param("n2, M3's drains to M4's gates", 4.0, marks=_over(
        "about 11.6 ohm: M3's drain bar and M4's gate contacts, track and pad")),
    pytest.param("out, M4's sources to the pin", 4.0),
]


@pytest.mark.signoff_run
@pytest.mark.parametrize("path, allowance", ALLOWANCES)
def test_signal_net_within_its_allowance(path, allowance):
    assert NETLIST.is_file(), f"{NETLIST} is missing, so the path cannot be measured"
    netlist = source_wiring.read(NETLIST)
    net, first, second = _terminals(netlist)[path]
    assert first and second, f"{path} has no terminal at one end"
    ohms = source_wiring.solve(source_wiring.net_resistors(netlist, net), first, second)[0]
    print(f"{path}: {ohms:.3f} ohm against {allowance} ohm")
    assert ohms <= allowance
