"""The current-density check on small drawn wiring, on inputs it cannot use, and on the generator's tia."""

import json
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from horizon_rx.blocks import tia
from horizon_rx.checks import current_density as cd
from horizon_rx.checks.current_density import CurrentDensityError
from horizon_rx.layout import write_gds
from horizon_rx.magic_rules import EXTRACT_FILE, magic_folder
from horizon_rx.primitives.composite import Transistor
from horizon_rx.tech import METALS, VIAS

CASES = Path(__file__).parent / "cases"

NETLIST = """* one device between the supplies
.subckt nfet d g s vss
XM0 d g s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends nfet
.subckt tia in out pd vdd vss
Xm vdd vdd vss vss nfet
.ends tia
"""

PAD = 4000
CONTACT = 160
CONTACT_PITCH = 340


class Drawn:
    """A flat layout named tia, drawn in nm on the kit's layers."""

    def __init__(self, tech):
        self.tech = tech
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("tia")

    def add(self, name, box, purpose="drawing"):
        self.top.shapes(self.layout.layer(*self.tech.layer(name, purpose))).insert(box)

    def pin(self, net, metal, box):
        self.add(metal, box, "pin")
        self.top.shapes(self.layout.layer(*self.tech.layer(metal, "text"))).insert(db.Text(net, db.Trans(box.center())))

    def cuts(self, layer, centre, count, size, pitch):
        """count cuts in rows of three at most, centred on `centre`."""
        columns = min(count, 3)
        rows = -(-count // columns)
        for k in range(count):
            row, column = divmod(k, columns)
            x = centre[0] + (column - (columns - 1) / 2) * pitch
            y = centre[1] + (row - (rows - 1) / 2) * pitch
            self.add(layer, db.Box(int(x - size / 2), int(y - size / 2), int(x + size / 2), int(y + size / 2)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def pads(drawn, x, y, top, cuts, contacts):
    """A device column at (x, y): a square pad on every metal up to `top` over `contacts`
    contacts, with `cuts[via]` cuts (nine unless given) at each via level. Returns the
    terminal box."""
    box = db.Box(x, y, x + PAD, y + PAD)
    centre = (x + PAD // 2, y + PAD // 2)
    drawn.cuts("Cont", centre, contacts, CONTACT, CONTACT_PITCH)
    for metal in METALS[:METALS.index(top) + 1]:
        drawn.add(metal, box)
        if metal != top:
            via = VIAS[metal]
            size = drawn.tech.via_size(via)
            drawn.cuts(via, centre, cuts.get(via, 9), size, 2 * size + 100)
    return [box.left, box.bottom, box.right, box.top]


def device_case(folder, tech, build, current):
    """Files of one device from vdd to vss: `build(drawn)` draws the vss wiring and returns the
    source's terminal box; the drain's pad carries the vdd pin."""
    drawn = Drawn(tech)
    source = build(drawn)
    drain = pads(drawn, 0, 20000, "Metal1", {}, 9)
    drawn.pin("vdd", "Metal1", db.Box(*drain))
    gds = drawn.write(folder / "tia.gds")
    record = [{"device": "m.XM0", "terminal": "d", "net": "vdd", "fingers": 1, "of": 1, "box": drain},
              {"device": "m.XM0", "terminal": "s", "net": "vss", "fingers": 1, "of": 1, "box": source}]
    terminals = folder / "tia_terminals.json"
    terminals.write_text(json.dumps(record))
    netlist = folder / "tia.spice"
    netlist.write_text(NETLIST)
    currents = ({("m.XM0", "d"): current, ("m.XM0", "s"): -current}, {"vdd": current, "vss": current})
    return gds, terminals, netlist, currents


def wire(metal, width, length, cuts=None, contacts=9):
    """The source column's pads, then a straight wire of `width` on `metal` to the vss pin at its end."""
    def build(drawn):
        source = pads(drawn, 0, 0, metal, cuts or {}, contacts)
        y0, y1 = PAD // 2 - width // 2, PAD // 2 + width // 2
        drawn.add(metal, db.Box(PAD, y0, PAD + length, y1))
        drawn.pin("vss", metal, db.Box(PAD + length - 200, y0, PAD + length, y1))
        return source
    return build


@pytest.fixture
def measure(tmp_path, tech):
    def run(build, current, **options):
        gds, terminals, netlist, currents = device_case(tmp_path, tech, build, current)
        return cd.check(gds, terminals, netlist, currents=currents, **options)
    return run


def one_device():
    """The record of NETLIST's device, for the readers that need no layout."""
    return [cd.Terminal("m.XM0", "d", "vdd", 1, 1, (0, 0, 1, 1)), cd.Terminal("m.XM0", "s", "vss", 1, 1, (0, 0, 1, 1))]


def wire_sections(result, metal, start, stop):
    """Sections of the vss wire on `metal` whose lines lie strictly between start and stop in x."""
    return [item for item in result.solved["vss"].sections
            if item.layer == metal and item.vertical and start < item.at < stop]


# arithmetic

def test_straight_wire_carries_its_current_across_every_section(measure):
    length, width, current = 100000, 1000, 0.5
    result = measure(wire("Metal1", width, length), current)
    sections = wire_sections(result, "Metal1", PAD, PAD + length - 200)
    assert len(sections) > 100
    assert all(item.current == pytest.approx(current, rel=1e-9) for item in sections)
    assert all(item.width == width and item.limit == 1.0 for item in sections)
    # the wire's 100 squares at 0.11 ohm, and a few tenths of a square in the pad
    squares = length / width
    resistance = result.solved["vss"].power / current ** 2
    assert 0.11 * squares <= resistance <= 0.11 * (squares + 2)
    contacts = [item for item in result.solved["vss"].cuts if item.layer == "Cont"]
    assert len(contacts) == 9 and all(item.current == pytest.approx(current / 9) for item in contacts)


def test_a_column_takes_its_share_of_the_device(tmp_path, tech):
    """A source on two columns, one serving one of the device's four fingers and the other three."""
    def build(drawn):
        source = wire("Metal1", 1000, 20000)(drawn)
        drawn.cuts("Cont", (PAD + 5200, PAD // 2), 1, CONTACT, CONTACT_PITCH)
        return source
    gds, terminals, netlist, currents = device_case(tmp_path, tech, build, 0.6)
    drain, source = json.loads(terminals.read_text())
    other = dict(source, fingers=3, of=4, box=[PAD + 5000, PAD // 2 - 400, PAD + 5400, PAD // 2 + 400])
    terminals.write_text(json.dumps([dict(drain, fingers=4, of=4), dict(source, of=4), other]))
    result = cd.check(gds, terminals, netlist, currents=currents)
    contacts = sorted(abs(item.current) for item in result.solved["vss"].cuts if item.layer == "Cont")
    assert contacts == pytest.approx(sorted([0.6 / 4 / 9] * 9 + [0.6 * 3 / 4]))


# just past each limit

LIMITS = [
    ("Metal1 flat", "Metal1", wire("Metal1", 200, 20000), 0.36),
    ("Metal1 wide", "Metal1", wire("Metal1", 1000, 20000), 1.0),
    ("Metal2 flat", "Metal2", wire("Metal2", 250, 20000), 0.6),
    ("Metal2 wide", "Metal2", wire("Metal2", 1000, 20000), 2.0),
    ("Via1", "Via1", wire("Metal2", 2000, 20000, cuts={"Via1": 1}), 0.4),
    ("Cont", "Cont", wire("Metal1", 1000, 20000, contacts=1), 0.3),
    ("TopVia1", "TopVia1", wire("TopMetal1", 2000, 20000, cuts={"TopVia1": 1}), 1.4),
]


@pytest.mark.parametrize("label, layer, build, limit", LIMITS, ids=[case[0] for case in LIMITS])
def test_just_past_each_limit_fails_and_just_under_passes(measure, label, layer, build, limit):
    over = measure(build, limit * 1.01).over()
    assert over and {item.layer for item in over} == {layer}
    assert all(item.limit == pytest.approx(limit) for item in over)
    assert measure(build, limit * 0.99).over() == []


def test_over_items_make_the_command_fail(tmp_path, tech, capsys, monkeypatch):
    gds, terminals, netlist, currents = device_case(tmp_path, tech, wire("Metal1", 200, 20000), 0.4)
    monkeypatch.setattr(cd, "operating_point", lambda *arguments, **options: currents)
    code = cd.main([str(gds), str(terminals), str(netlist), "--runs", str(tmp_path / "op")])
    out = capsys.readouterr().out
    assert code == 1
    assert "over vss Metal1 0.200 um across" in out and "111% of 0.360 mA" in out
    monkeypatch.setattr(cd, "operating_point", lambda *arguments, **options: (currents[0] | {
        ("m.XM0", "d"): 0.3, ("m.XM0", "s"): -0.3}, {"vdd": 0.3, "vss": 0.3}))
    assert cd.main([str(gds), str(terminals), str(netlist), "--runs", str(tmp_path / "op")]) == 0


# a strapped row whose drain columns carry Metal2 only at their gate-side end

def short_strap_case(folder, tech, current, drain_strap=720):
    """M3's cell at `current` from vdd on its drains to vss on its source rail, with its
    drain bar and rail relabelled as the supply pins."""
    cell = Transistor(tech, "nmos", 4000, 8, 130, gate_pin="left", straps=True, rail_width=1110, gate_cuts=4,
                      drain_strap=drain_strap)
    drawing = cell.drawing
    drawing.pins = {"vdd": drawing.pins["d"], "vss": drawing.pins["s"]}
    gds = folder / "tia.gds"
    write_gds(drawing, tech, "tia", gds)
    nets = {"d": "vdd", "s": "vss"}
    record = [dict(entry, device="m." + entry["device"], net=nets[entry["net"]]) for entry in cell.row.terminals("M")]
    terminals = folder / "tia_terminals.json"
    terminals.write_text(json.dumps(record))
    netlist = folder / "tia.spice"
    netlist.write_text(cell.subckt() + f".subckt tia in out pd vdd vss\nXm vdd g vss vss {cell.cell}\n.ends tia\n")
    currents = ({("m.XM0", "d"): current, ("m.XM0", "s"): -current}, {"vdd": current, "vss": current})
    return cell, cd.check(gds, terminals, netlist, currents=currents)


# Each of the four drain columns carries a quarter of the device's current. Below its lowest
# cut the Metal1 alone carries what nine of its eleven contacts bring, so the device may draw
# 0.36 mA x 4 x 11 / 9 = 1.76 mA.
SHORT_STRAP_LIMIT = 0.36 * 4 * 11 / 9


@pytest.mark.parametrize("scale, over", [(1.01, True), (0.99, False)], ids=["just past", "just under"])
def test_a_short_drain_strap_leaves_the_column_current_to_metal1(tmp_path, tech, scale, over):
    cell, result = short_strap_case(tmp_path, tech, SHORT_STRAP_LIMIT * scale)
    g = cell.row.geometry
    lowest = min(g.drain_cuts)
    below = [k for k in range(g.contacts) if g.first_contact + k * (g.cont + g.cont_space) + g.cont <= lowest]
    assert (len(below), g.contacts) == (9, 11)
    worst, _ = result.worst()[("vdd", "Metal1")]
    assert abs(worst.current) == pytest.approx(SHORT_STRAP_LIMIT * scale / 4 * 9 / 11, rel=1e-6)
    found = result.over()
    assert bool(found) == over
    assert {(item.net, item.layer, item.limit) for item in found} <= {("vdd", "Metal1", 0.36)}


def test_the_whole_strap_carries_the_same_current_within_the_limits(tmp_path, tech):
    _, result = short_strap_case(tmp_path, tech, SHORT_STRAP_LIMIT * 1.01, drain_strap=None)
    assert result.over() == []


# two paths of unequal resistance

def two_cuts(mirror):
    """A Metal1 strip 0.5 um wide from the source's pad past two Via1 cuts 50 um apart, both on a
    Metal2 plate that is the vss pin; mirrored, the pad lies on the right."""
    near, far = PAD + 5000, PAD + 55000

    def x(value):
        return -value if mirror else value

    def box(x0, y0, x1, y1):
        return db.Box(min(x(x0), x(x1)), y0, max(x(x0), x(x1)), y1)

    def build(drawn):
        source = pads(drawn, x(0) - (PAD if mirror else 0), 0, "Metal1", {}, 9)
        middle = PAD // 2
        drawn.add("Metal1", box(PAD, middle - 250, far + 500, middle + 250))
        for position in (near, far):
            drawn.add("Via1", box(position - 95, middle - 95, position + 95, middle + 95))
        plate = box(near - 1000, middle - 1000, far + 1000, middle + 1000)
        drawn.add("Metal2", plate)
        drawn.pin("vss", "Metal2", plate)
        return source
    return build, x(near), x(far)


@pytest.mark.parametrize("mirror", [False, True], ids=["pad left", "pad right"])
def test_two_cuts_split_as_their_paths_resistances_say(measure, mirror):
    build, near, far = two_cuts(mirror)
    current = 0.45
    result = measure(build, current)
    cuts = {item.box.center().x: item.current for item in result.solved["vss"].cuts if item.layer == "Via1"}
    # the far cut's path has 100 more squares of Metal1 at 0.11 ohm, against 9 ohm a cut
    ratio = 1 + 0.11 * 50000 / 500 / 9.0
    assert cuts[near] / cuts[far] == pytest.approx(ratio, rel=0.02)
    assert cuts[near] + cuts[far] == pytest.approx(current, rel=1e-9)
    worst, count = result.worst()[("vss", "Via1")]
    assert count == 2 and worst.box.center().x == near
    between = [item for item in result.solved["vss"].sections
               if item.layer == "Metal1" and item.vertical and min(near, far) + 200 < item.at < max(near, far) - 200]
    assert between and all(abs(item.current) == pytest.approx(cuts[far], rel=1e-6) for item in between)


def test_the_worst_cut_leads_the_report_in_both_orders(measure):
    for mirror in (False, True):
        build, near, far = two_cuts(mirror)
        over = cd.stretches(measure(build, 1.0).over())
        cuts = [item for item, _, _ in over if item.layer == "Via1"]
        assert [item.box.center().x for item in cuts] == [near]
        assert over[0][0].usage == max(item.usage for item, _, _ in over)


# inputs that cannot be used

def test_missing_gds_fails(tmp_path, tech):
    gds, terminals, netlist, currents = device_case(tmp_path, tech, wire("Metal1", 1000, 20000), 0.1)
    gds.unlink()
    with pytest.raises(CurrentDensityError, match="does not exist"):
        cd.check(gds, terminals, netlist, currents=currents)


def test_garbled_gds_fails(tmp_path, tech):
    gds, terminals, netlist, currents = device_case(tmp_path, tech, wire("Metal1", 1000, 20000), 0.1)
    gds.write_bytes((CASES / "garbled.gds").read_bytes())
    with pytest.raises(CurrentDensityError, match="cannot be read"):
        cd.check(gds, terminals, netlist, currents=currents)


def test_missing_terminal_record_fails(tmp_path, tech):
    gds, terminals, netlist, currents = device_case(tmp_path, tech, wire("Metal1", 1000, 20000), 0.1)
    with pytest.raises(CurrentDensityError, match="does not exist"):
        cd.check(gds, tmp_path / "none.json", netlist, currents=currents)


@pytest.mark.parametrize("name, message", [
    ("current_density_terminals_garbled.json", "cannot be read"),
    ("current_density_terminals_no_box.json", "has no box"),
    ("current_density_terminals_short.json", "serve 1 of its 2 fingers"),
])
def test_garbled_terminal_record_fails(name, message):
    with pytest.raises(CurrentDensityError, match=message):
        cd.read_terminals(CASES / name)


def test_device_missing_from_the_record_fails(tmp_path, tech):
    gds, terminals, netlist, currents = device_case(tmp_path, tech, wire("Metal1", 1000, 20000), 0.1)
    netlist.write_text(NETLIST.replace(".ends tia", "Xn vdd vdd vss vss nfet\n.ends tia"))
    with pytest.raises(CurrentDensityError, match="record holds no n.xm0"):
        cd.check(gds, terminals, netlist, currents=currents)


def test_device_missing_from_the_netlist_fails(tmp_path, tech):
    gds, terminals, netlist, currents = device_case(tmp_path, tech, wire("Metal1", 1000, 20000), 0.1)
    netlist.write_text(NETLIST.replace("Xm vdd vdd vss vss nfet\n", ""))
    with pytest.raises(CurrentDensityError, match="netlist holds no m.XM0"):
        cd.check(gds, terminals, netlist, currents=currents)


def test_device_missing_from_the_operating_point_fails(tmp_path, tech):
    gds, terminals, netlist, currents = device_case(tmp_path, tech, wire("Metal1", 1000, 20000), 0.1)
    del currents[0][("m.XM0", "s")]
    with pytest.raises(CurrentDensityError, match="no current for m.XM0 s"):
        cd.check(gds, terminals, netlist, currents=currents)


def test_swapped_drain_and_source_fail(tmp_path, tech):
    gds, terminals, netlist, currents = device_case(tmp_path, tech, wire("Metal1", 1000, 20000), 0.1)
    record = json.loads(terminals.read_text())
    record[0]["terminal"], record[1]["terminal"] = "s", "d"
    terminals.write_text(json.dumps(record))
    with pytest.raises(CurrentDensityError, match="puts d of m.XM0 on vss, the netlist on vdd"):
        cd.check(gds, terminals, netlist, currents=currents)


def test_supply_current_the_record_misses_fails(tmp_path, tech):
    gds, terminals, netlist, currents = device_case(tmp_path, tech, wire("Metal1", 1000, 20000), 0.1)
    currents[1]["vdd"] = 0.2
    with pytest.raises(CurrentDensityError, match="draw 0.1000 mA on vdd, and the operating point 0.2000 mA"):
        cd.check(gds, terminals, netlist, currents=currents)


def test_garbled_operating_point_output_fails():
    record = one_device()
    text = (CASES / "current_density_op_garbled.txt").read_text()
    with pytest.raises(CurrentDensityError, match="printed no current for m.XM0 s"):
        cd.currents_from_output(text, NETLIST, record)
    whole = text + "c1 = -1.0e-04\nsupply_vdd = 1.0e-04\nsupply_vss = 1.0e-04\n"
    currents, supplies = cd.currents_from_output(whole, NETLIST, record)
    assert currents == {("m.XM0", "d"): pytest.approx(0.1), ("m.XM0", "s"): pytest.approx(-0.1)}
    assert supplies == {"vdd": pytest.approx(0.1), "vss": pytest.approx(0.1)}


def test_contactless_terminal_fails(tmp_path, tech):
    gds, terminals, netlist, currents = device_case(tmp_path, tech, wire("Metal1", 1000, 20000), 0.1)
    record = json.loads(terminals.read_text())
    record[1]["box"] = [30000, 30000, 31000, 31000]
    terminals.write_text(json.dumps(record))
    with pytest.raises(CurrentDensityError, match="no contact lands in the s box"):
        cd.check(gds, terminals, netlist, currents=currents)


def test_supply_without_a_pin_fails(tmp_path, tech):
    def build(drawn):
        source = pads(drawn, 0, 0, "Metal1", {}, 9)
        drawn.add("Metal1", db.Box(PAD, 1500, PAD + 10000, 2500))
        return source
    gds, terminals, netlist, currents = device_case(tmp_path, tech, build, 0.1)
    with pytest.raises(CurrentDensityError, match="vss has no pin"):
        cd.check(gds, terminals, netlist, currents=currents)


def test_supply_current_cut_off_from_its_pin_fails(tmp_path, tech):
    def build(drawn):
        source = wire("Metal1", 1000, 20000)(drawn)
        # a second column of the source on metal of its own
        drawn.add("Metal1", db.Box(0, 8000, 1000, 9000))
        drawn.cuts("Cont", (500, 8500), 1, CONTACT, CONTACT_PITCH)
        return source
    gds, terminals, netlist, currents = device_case(tmp_path, tech, build, 0.1)
    record = json.loads(terminals.read_text())
    record[1].update(of=2)
    record[0].update(of=2, fingers=2)
    record.append(dict(record[1], box=[0, 8000, 1000, 9000]))
    terminals.write_text(json.dumps(record))
    with pytest.raises(CurrentDensityError, match="of vss has no metal path to its pin"):
        cd.check(gds, terminals, netlist, currents=currents)


def test_nets_joined_by_the_wiring_fail(tmp_path, tech):
    def build(drawn):
        source = wire("Metal1", 1000, 20000)(drawn)
        drawn.add("Metal1", db.Box(1000, PAD, 1500, 20000))
        return source
    gds, terminals, netlist, currents = device_case(tmp_path, tech, build, 0.1)
    with pytest.raises(CurrentDensityError, match="joins the nets vdd, vss"):
        cd.check(gds, terminals, netlist, currents=currents)


def test_missing_or_garbled_rules_fail(tmp_path, tech):
    gds, terminals, netlist, currents = device_case(tmp_path, tech, wire("Metal1", 1000, 20000), 0.1)
    with pytest.raises(CurrentDensityError, match="does not exist"):
        cd.check(gds, terminals, netlist, currents=currents, rules=tmp_path / "none.tech")
    text = (magic_folder() / EXTRACT_FILE).read_text()
    broken = tmp_path / "broken.tech"
    broken.write_text("\n".join(line for line in text.splitlines() if "contact via5" not in line))
    with pytest.raises(CurrentDensityError, match="no contact statement for via5"):
        cd.read_rules(broken)


def test_rules_of_the_default_style():
    sheet, cuts = cd.read_rules()
    assert sheet == {"Metal1": 0.11, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
                     "TopMetal1": 0.018}
    assert cuts == {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}


def test_command_without_its_files_fails(tmp_path, capsys):
    code = cd.main([str(tmp_path / "tia.gds"), str(tmp_path / "t.json"), str(tmp_path / "tia.spice")])
    assert code == 2 and "cannot run" in capsys.readouterr().err


# the operating point

def test_sensed_netlist_puts_a_source_in_series_with_each_terminal():
    record = one_device()
    text, probes = cd.sensed_netlist(NETLIST, record)
    assert "vsense_xm0_d d d__xm0_d 0" in text and "vsense_xm0_s s s__xm0_s 0" in text
    assert "xm0 d__xm0_d g s__xm0_s vss sg13_lv_nmos" in text
    assert probes == {("m.XM0", "d"): "i(v.xdut.xm.vsense_xm0_d)", ("m.XM0", "s"): "i(v.xdut.xm.vsense_xm0_s)"}


def test_operating_point_of_one_device(tmp_path):
    record = one_device()
    netlist = tmp_path / "tia.spice"
    netlist.write_text(NETLIST)
    currents, supplies = cd.operating_point(netlist, record, tmp_path / "op")
    drain, source = currents[("m.XM0", "d")], currents[("m.XM0", "s")]
    # a 1 um device fully on draws some hundreds of uA
    assert 0.1 < drain < 1.0
    # ngspice prints seven digits
    assert source == pytest.approx(-drain, rel=1e-5)
    assert supplies["vdd"] == pytest.approx(drain, rel=1e-5) and supplies["vss"] == pytest.approx(drain, rel=1e-5)


# the generator's tia

@pytest.fixture(scope="module")
def built_tia(tmp_path_factory, tech):
    folder = tmp_path_factory.mktemp("tia")
    drawing, floor = tia.layout(tech)
    write_gds(drawing, tech, "tia", folder / "tia.gds")
    (folder / "tia_terminals.json").write_text(json.dumps(tia.terminals(floor)))
    (folder / "tia.spice").write_text(tia.subckt(tech))
    return folder


def test_generator_tia_is_measured_on_every_net_that_carries_current(built_tia):
    result = cd.check(built_tia / "tia.gds", built_tia / "tia_terminals.json", built_tia / "tia.spice",
                      runs=built_tia / "op")
    supply = result.supplies["vdd"]
    # the budget of the front-end is 4.6 mA at ff_hot
    assert 3.0 < supply < 5.5
    for net in cd.SUPPLIES:
        assert result.solved[net].carried == pytest.approx(supply, rel=1e-3)
    carrying = {name for name, solved in result.solved.items() if solved.carried > cd.BALANCE_MA}
    assert {"vdd", "vss", "s3", "n1", "n2", "out", "nb", "pb", "r1"} <= carrying
    assert all(solved.residual <= cd.BALANCE_MA for solved in result.solved.values())


# the planted fault

def test_fault_patch_applies_to_the_generator(tmp_path):
    root = Path(__file__).resolve().parent.parent
    copy = tmp_path / "horizon_rx" / "blocks"
    copy.mkdir(parents=True)
    copy.joinpath("floor.py").write_text((root / "horizon_rx" / "blocks" / "floor.py").read_text())
    patch = root / "tests" / "faults" / "input_supply_single_cut.patch"
    done = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    patched = copy.joinpath("floor.py").read_text()
    assert 'if item.name == "input":\n            return 1\n' in patched


RESISTOR_NETLIST = """* one resistor between the supplies
.subckt res a b vss
XR0 a b vss rppd w=2u l=2u m=1 b=0
.ends res
.subckt tia in out pd vdd vss
Xr vdd vss vss res
.ends tia
"""


def resistor_case(folder, tech, current, contact=(1860, CONTACT), netlist=RESISTOR_NETLIST):
    """An rppd end's contact, a 1.86 um bar unless given, under a pad that carries the vss pin."""
    drawn = Drawn(tech)
    bar = db.Box(0, 0, *contact)
    drawn.add("Cont", bar)
    drawn.add("Metal1", db.Box(-100, -500, 1960, 660))
    drawn.pin("vss", "Metal1", db.Box(-100, -500, 1960, 660))
    drain = pads(drawn, 0, 20000, "Metal1", {}, 9)
    drawn.pin("vdd", "Metal1", db.Box(*drain))
    gds = drawn.write(folder / "tia.gds")
    record = [{"device": "r", "terminal": "a", "net": "vdd", "fingers": 1, "of": 1, "layer": "Metal1", "box": drain},
              {"device": "r", "terminal": "b", "net": "vss", "fingers": 1, "of": 1, "layer": "Metal1",
               "box": [0, 0, *contact]}]
    (folder / "tia_terminals.json").write_text(json.dumps(record))
    (folder / "tia.spice").write_text(netlist)
    currents = ({("r", "a"): current, ("r", "b"): -current}, {"vdd": current, "vss": current})
    return gds, folder / "tia_terminals.json", folder / "tia.spice", currents


def head_contacts(tmp_path, tech, current, contact=(1860, CONTACT)):
    """The resistor end's contact items of one case."""
    gds, terminals, netlist, currents = resistor_case(tmp_path, tech, current, contact)
    return [item for item in cd.check(gds, terminals, netlist, currents=currents).solved["vss"].cuts
            if item.layer == "Cont" and (item.box.width(), item.box.height()) == contact]


# the rppd section's 1.2 mA per um of the unit's 2 um width, not one contact's 0.3 mA, and not
# 1.2 mA per um of the bar's 1.86 um length (2.232 mA)
@pytest.mark.parametrize("current, over", [(2.4 * 1.01, True), (2.4 * 0.99, False), (1.2 * 1.93, False)],
                         ids=["just past", "just under", "past the bar's length"])
def test_a_resistor_head_bar_is_held_to_the_rppd_rating_of_its_unit_width(tmp_path, tech, current, over):
    found = head_contacts(tmp_path, tech, current)
    assert len(found) == 1
    assert found[0].limit == pytest.approx(2.4)
    assert (found[0].usage > 1) == over


@pytest.mark.parametrize("scale, over", [(1.01, True), (0.99, False)])
def test_a_square_contact_at_a_resistor_end_is_held_to_one_contacts_limit(tmp_path, tech, scale, over):
    found = head_contacts(tmp_path, tech, 0.3 * scale, (CONTACT, CONTACT))
    assert len(found) == 1
    assert found[0].limit == pytest.approx(0.3)
    assert (found[0].usage > 1) == over


@pytest.mark.parametrize("old, new, message", [
    (" w=2u", "", "states 0 widths w=, not one"),
    (" w=2u", " w=2x", "has the width w=2x"),
    (" w=2u", " w=0", "has the width w=0, which is not a positive width"),
    ("XR0 a b vss rppd w=2u l=2u m=1 b=0", "XR0 a n vss rppd w=2u l=2u m=1 b=0\nXR1 n b vss rppd w=1u l=2u m=1 b=0",
     "differ in width \\(xr0 2000 nm, xr1 1000 nm\\)"),
])
def test_resistor_without_one_unit_width_fails(tmp_path, tech, old, new, message):
    assert old in RESISTOR_NETLIST
    gds, terminals, netlist, currents = resistor_case(tmp_path, tech, 0.1, netlist=RESISTOR_NETLIST.replace(old, new))
    with pytest.raises(CurrentDensityError, match=message):
        cd.check(gds, terminals, netlist, currents=currents)
