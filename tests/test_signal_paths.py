"""The signal tier's fixed paths and gate pads."""

import pytest

from horizon_rx.blocks import tia
from horizon_rx.primitives.composite import Inverter, Transistor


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


def test_g2_lands_on_m2_gate_pad_through_twelve_cuts_at_each_level(floor):
    pad = items(floor)["input"].pin("gp")[1]
    for via in ("Via2", "Via3", "Via4"):
        cuts = [shape for shape in drawn(floor, "g2", via) if pad.left <= shape.left and shape.right <= pad.right]
        assert len(cuts) >= 12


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
