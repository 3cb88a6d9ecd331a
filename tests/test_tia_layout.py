import pytest

from horizon_rx.blocks import floor as floor_module
from horizon_rx.blocks import tia
from horizon_rx.blocks.floor import Floor
from horizon_rx.layout import box


@pytest.fixture(scope="module")
def floor(tech):
    return tia.layout(tech)[1]


def test_every_instance_is_placed_once_and_apart(floor):
    names = [item.name for item in floor.placed]
    assert sorted(names) == sorted(name for name, *_ in tia.SIZING.instances())
    boxes = [item.bbox() for item in floor.placed]
    for index, one in enumerate(boxes):
        for other in boxes[index + 1:]:
            assert not one.overlaps(other)


def test_ports_are_labelled_on_metal(floor):
    pins = {name: layer for name, (layer, _) in floor.drawing.pins.items()}
    assert pins == {"in": "TopMetal1", "out": "Metal3", "pd": "Metal3", "vdd": "Metal5", "vss": "Metal5"}


def test_n1_stays_on_metal1_and_metal2(floor):
    layers = {layer for layer, _, net in floor.drawn if net == "n1"}
    assert layers <= {"Metal1", "Via1", "Metal2"}


def test_in_leaves_metal2_only_for_the_coupling_capacitor(floor):
    above = [shape for layer, shape, net in floor.drawn
             if net == "in" and layer not in ("Metal1", "Via1", "Metal2")]
    cc = next(item for item in floor.placed if item.name == "cc").bbox()
    # the stack down from Cc's top plate stands beside the bank
    assert above and all(shape.left < cc.right + 3000 for shape in above)


@pytest.mark.parametrize("net", ["in", "n1"])
def test_only_supply_straps_on_the_top_layers_cross_in_or_n1(floor, net):
    wires = [shape for layer, shape, name in floor.drawn if name == net and layer == "Metal2"]
    others = [(layer, shape, name) for layer, shape, name in floor.drawn
              if name != net and layer.startswith(("Metal", "TopMetal"))
              and not (name in ("vdd", "vss") and layer in ("Metal5", "TopMetal1"))]
    crossing = [(layer, name) for layer, shape, name in others for wire in wires if shape.overlaps(wire)]
    assert crossing == []


def test_supply_pins_sit_on_the_input_stage_rail_straps(floor):
    stage = next(item for item in floor.placed if item.name == "input").bbox()
    for net in ("vdd", "vss"):
        layer, pin = floor.drawing.pins[net]
        assert stage.contains(pin.center())
        assert any(shape == pin for part, shape, name in floor.drawn if name == net and part == "Metal5")


def test_cs_and_rs_return_on_one_metal5_sheet_to_the_strap_above(floor):
    items = {item.name: item for item in floor.placed}
    cs, rs = items["cs"], items["rs"]
    plate_top = max(shape.top for layer, shape in cs.drawing.rects if layer == "Metal5")
    end = rs.pin("b")[1]
    metal5 = [shape for layer, shape, net in floor.drawn if net == "vss" and layer == "Metal5"]
    straps = [shape for shape in metal5 if shape.width() > floor.channels["width"]]
    sheets = [shape for shape in metal5 if shape.left <= cs.pin("bot")[1].left and shape.right >= end.right
              and shape.bottom <= end.bottom and shape.bottom < plate_top and shape.top > cs.bbox().top]
    assert any(sheet.top == strap.bottom and strap.left <= sheet.left and strap.right >= sheet.right
               for sheet in sheets for strap in straps)


def test_bottom_tier_leaves_upward_with_no_channel_below_it(floor):
    bottom, top = floor.channels[tia.UPWARD_TIER]
    assert bottom == top == 0
    assert not [key for key in floor.tracks if key[0] == tia.UPWARD_TIER]
    tier = [item for item in floor.placed if item.tier == tia.UPWARD_TIER]
    assert min(item.bbox().bottom for item in tier) == 0
    assert not [found for found in floor.exits if found.channel == tia.UPWARD_TIER]


def test_supply_tracks_end_under_the_right_spine(floor):
    outline = floor.drawing.bbox()
    spines = [shape for layer, shape, net in floor.drawn if net in ("vdd", "vss")
              and layer in ("Metal5", "TopMetal1") and shape.right == outline.right and shape.height() > 50000]
    assert spines
    tracks = [shape for layer, shape, net in floor.drawn if net in ("vdd", "vss") and layer == "Metal3"
              and shape.height() == 1000 and shape.width() > 10000]
    assert tracks and all(spines[0].left < shape.right <= outline.right for shape in tracks)
    # no supply strap on Metal4 beside the spines
    assert not [shape for layer, shape, net in floor.drawn if net in ("vdd", "vss") and layer == "Metal4"
                and shape.left > floor.channels["width"]]


def test_ct_exit_leaves_the_channel_above_its_tier_at_the_usual_margin(floor):
    ct = next(item for item in floor.placed if item.name == "ct")
    bottom, _ = floor.channels[ct.tier + 1]
    assert floor.zones[ct.tier + 1][0] - bottom == floor_module.CHANNEL_MARGIN


def test_wake_switch_taps_keep_off_their_own_exits(floor):
    taps = [shape for layer, shape, net in floor.drawn if net == "g2" and layer == "Metal4" and shape.height() > 5000]
    assert len(taps) == 2
    for name in ("wake_n", "wake_p"):
        switch = next(item for item in floor.placed if item.name == name).bbox()
        exits = [found.x for found in floor.exits if switch.left <= found.x <= switch.right
                 and found.edge == switch.top]
        tap = next(shape for shape in taps if switch.left <= shape.center().x <= switch.right)
        assert exits and min(abs(x - tap.center().x) for x in exits) >= 400


def test_clear_keeps_other_nets_apart(tech):
    floor = Floor(tech)
    floor.add("Metal2", 0, 0, 200, 2000, "a")
    assert not floor.clear("Metal2", box(350, 0, 550, 2000), "b", 210)
    assert floor.clear("Metal2", box(410, 0, 610, 2000), "b", 210)
    # a shape of the same net must merge with it, not stand just apart
    assert not floor.clear("Metal2", box(300, 0, 500, 2000), "a", 210)
    assert floor.clear("Metal2", box(200, 0, 400, 2000), "a", 210)


def test_cuts_coincide_or_keep_apart(tech):
    floor = Floor(tech)
    floor.add("Via1", 0, 0, 190, 190, "a")
    assert floor.clear("Via1", box(0, 0, 190, 190), "a", 220)
    assert not floor.clear("Via1", box(20, 0, 210, 190), "a", 220)


def test_bias_nets_keep_an_empty_track_row_from_every_other_signal(floor):
    # neighbouring rows are one pitch apart, so a row between two tracks puts them two pitches apart
    pitch = floor_module.SIGNAL_WIDTH + floor_module.TRACK_SPACE
    tracks = [(channel, net, y, min(x0, x1), max(x0, x1)) for (channel, net), (y, _, x0, x1) in floor.tracks.items()
              if net not in floor_module.SUPPLIES]
    quiet = [track for track in tracks if track[1] in tia.QUIET]
    others = [track for track in tracks if track[1] not in tia.QUIET]
    assert {track[1] for track in quiet} == tia.QUIET
    near = [(q[1], o[1], q[0]) for q in quiet for o in others
            if q[0] == o[0] and q[3] <= o[4] and o[3] <= q[4] and abs(q[2] - o[2]) < 2 * pitch]
    assert not near


def test_pack_puts_quiet_nets_next_to_vss_and_a_row_before_the_rest(tech):
    floor = Floor(tech)
    floor.quiet = {"nb"}
    floor.exits = [floor_module.Exit(net, x, 0, 0, True, 1) for net, x in
                   (("wk", 1000), ("wk", 9000), ("nb", 2000), ("nb", 8000), ("t", 20000), ("t", 30000),
                    ("vss", 500), ("vdd", 500))]
    rows, _ = floor.pack(1, {}, {"vss": 40000, "vdd": 40000})
    nets = [[member[0] for member in members] for _, _, members in rows]
    assert nets == [["vss"], ["nb"], [], ["wk", "t"], ["vdd"]]
