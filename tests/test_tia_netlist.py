"""The front-end's netlist written from the sizing's parameter set, and the sizing's own relations."""

import json
import re
from dataclasses import replace

import pytest

from horizon_rx.blocks.tia import PORTS, BlockError, build, primitive, subckt
from horizon_rx.sizing import tia as sizing_module
from horizon_rx.sizing.tia import SIZING, Capacitor, Device, Resistor


@pytest.fixture(scope="module")
def text(tech):
    return subckt(tech)


def top(text):
    body = text[text.index(".subckt tia "):]
    return [line.split() for line in body.splitlines()[1:-1]]


def test_top_has_the_specification_ports(text):
    assert re.search(r"^\.subckt tia in out pd vdd vss$", text, re.M)
    assert text.rstrip().endswith(".ends tia")
    assert PORTS == ("in", "out", "pd", "vdd", "vss")


def test_every_instance_is_a_primitive_defined_once_without_m(text):
    defined = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(defined) == len(set(defined))
    for fields in top(text):
        assert fields[-1] in defined
        assert not any(field.startswith("m=") for field in fields)


def test_nets_follow_the_parameter_set(tech):
    instances = {name: nets for name, _, nets in build(tech)}
    # input inverter and Rf around it, Cc from the input to M2's gate
    assert instances["input"] == {"gn": "in", "gp": "g2", "y": "n1", "vdd": "vdd", "vss": "vss"}
    assert {instances["rf"]["a"], instances["rf"]["b"]} == {"n1", "in"}
    assert (instances["cc"]["top"], instances["cc"]["bot"]) == ("in", "g2")
    # follower with its own source on the output
    assert (instances["m4"]["d"], instances["m4"]["g"], instances["m4"]["s"]) == ("vdd", "n2", "out")
    # the wake switch spans Rb
    assert {instances["rb"]["a"], instances["rb"]["b"]} == {"pb", "g2"}
    for switch in ("wake_n", "wake_p"):
        assert {instances[switch]["d"], instances[switch]["s"]} == {"pb", "g2"}


def test_self_biased_stage_ties_m2_to_the_input(tech):
    instances = {name: nets for name, _, nets in build(tech, replace(SIZING, input_stage="self_biased"))}
    assert instances["input"]["gp"] == "in"
    assert "cc" not in instances and "wake_n" not in instances


def test_parameter_set_is_plain_data(tmp_path):
    path = tmp_path / "tia.json"
    sizing_module.write(path)
    data = json.loads(path.read_text())
    assert {row["name"] for row in data["instances"]} == {name for name, *_ in SIZING.instances()}
    assert data["sizing"]["rf"] == {"width": 1000, "length": 1100, "count": 1, "connection": "parallel"}


@pytest.mark.parametrize("change, message", [
    ({"m2": Device("pmos", 4500, 5)}, "even count"),
    ({"m2": Device("pmos", 4500, 6, 260)}, "must agree"),
    ({"sink_units": 21}, "whole multiple"),
    ({"input_stage": "nokit"}, "neither"),
])
def test_broken_sizing_is_refused(tmp_path, change, message):
    sizing = replace(SIZING, **change)
    assert any(message in line for line in sizing.check())
    with pytest.raises(ValueError, match=message):
        sizing_module.write(tmp_path / "tia.json", sizing)


@pytest.mark.parametrize("squares, holds", [(176, True), (150, False)])
def test_high_pass_corner_just_past_its_limit(squares, holds):
    # Cc 331 um2 at 1.35 fF/um2 and 234 ohm per square: 15.9 ns needs about 151 squares
    sizing = replace(SIZING, rb=Resistor(500, int(squares * 500 / 8), 8, "series"),
                     cc=Capacitor(9100, 9100, 2, 2))
    broken = [line for line in sizing.check() if "Rb Cc" in line]
    assert (not broken) == holds


@pytest.mark.parametrize("side, holds", [(16970, True), (16980, False)])
def test_boost_one_shot_just_past_half_the_window(side, holds):
    # Ct is four 12 um squares, 576 um2; one square of Ct_boost reaches half of it at 16.97 um
    sizing = replace(SIZING, ct=Capacitor(12000, 12000, 2, 2), ct_boost=Capacitor(side, side, 1, 1))
    broken = [line for line in sizing.check() if "Ct_boost" in line]
    assert (not broken) == holds


def test_unknown_primitive_fails(tech):
    with pytest.raises(BlockError, match="unknown primitive"):
        primitive(tech, "nokit", {})


def test_instance_with_the_wrong_nets_fails(tech, monkeypatch):
    rows = SIZING.instances()
    name, kind, arguments, nets = rows[0]
    broken = [(name, kind, arguments, {**nets, "x": "n9"})] + rows[1:]
    monkeypatch.setattr(type(SIZING), "instances", lambda self: broken)
    with pytest.raises(BlockError, match="ports"):
        build(tech)
