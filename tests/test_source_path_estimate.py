"""M1's source path in signoff's netlist against an estimate from its contacts and cuts."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from horizon_rx.checks.current_density import read_rules
from horizon_rx.measure import source_wiring
from horizon_rx.tech import technology

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
# ohm a diffusion contact in the default style of the kit's Magic rules (contact
# alldiffcont), which the current-density check's reader leaves out, as its
# network starts at the contacts
CONTACT_OHM = 17.0


def cut_count(layout, top, tech, layer, region):
    index = layout.find_layer(*tech.layer(layer))
    return sum(1 for shape in top.begin_shapes_rec_touching(index, region) if region.contains(shape.shape().bbox().transformed(shape.trans()).center()))


@pytest.mark.signoff_run
def test_m1_source_path_is_within_a_factor_of_two_of_its_cuts():
    netlist = BUILD / "signoff" / "tia" / "netlists" / "tia.spice"
    gds, record = BUILD / "gds" / "tia.gds", BUILD / "gds" / "tia_terminals.json"
    for path in (netlist, gds, record):
        assert path.is_file(), f"{path} is missing, so the estimate cannot be made"
    tech = technology()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    # the contacts of M1's source columns, in parallel
    sources = [entry for entry in json.loads(record.read_text())
               if entry["device"].startswith("input.XMN") and entry["terminal"] == "s"]
    columns = {tuple(entry["box"]) for entry in sources}
    contacts = sum(cut_count(layout, top, tech, "Cont", db.Box(*box)) for box in columns)

    # the rail strap over the input's vss rail, one array at each via level, in series
    from horizon_rx.blocks import tia
    floor = tia.layout(tech)[1]
    rail = next(shape for item, net, shape in floor.rail_straps if item.name == "input" and net == "vss")
    levels = [cut_count(layout, top, tech, via, rail) for via in ("Via2", "Via3", "Via4")]
    # Via1 joins the columns' and the rail's Metal1 to their Metal2 along all of them
    via1 = cut_count(layout, top, tech, "Via1", rail) + sum(
        cut_count(layout, top, tech, "Via1", db.Box(*box)) for box in columns)

    _, cut_ohm = read_rules()
    estimate = CONTACT_OHM / contacts + cut_ohm["Via1"] / via1 + sum(
        cut_ohm[via] / count for via, count in zip(("Via2", "Via3", "Via4"), levels))
    extracted = source_wiring.resistance(source_wiring.read(netlist), source_wiring.PATHS["vss-m1"])
    print(f"M1 source path {extracted:.3f} ohm extracted, {estimate:.3f} ohm from {contacts} contacts, "
          f"{via1} Via1 and {levels} cuts of Via2 to Via4")
    assert 0.5 <= extracted / estimate <= 2.0, (extracted, estimate, contacts, via1, levels)
