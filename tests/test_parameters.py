"""Every primitive checks its parameters when it is made, and names every drawing apart."""

import tomllib
from pathlib import Path

import pytest

from horizon_rx.cells import catalogue
from horizon_rx.layout import LayoutError
from horizon_rx.primitives.cmim import CmimBank
from horizon_rx.primitives.composite import InverterPair, RingedDevice, Transistor, ViaTest
from horizon_rx.primitives.mirror import CurrentMirror
from horizon_rx.primitives.mos import MosRow, single_device
from horizon_rx.primitives.rings import Ring
from horizon_rx.primitives.rppd import RppdArray
from horizon_rx.primitives.via import PinShape, ViaStack

ROOT = Path(__file__).resolve().parents[1]
INNER = (0, 0, 3000, 2000)


def mos_row(tech, kind="nmos", width=1000, length=130, gates=None, columns=None, rail="s", name="mosrow"):
    if gates is None:
        gates, columns = single_device(tech, kind, 1000, 2, 130)
    return MosRow(tech, kind, width, length, gates, columns, rail=rail, name=name)


def ring(tech, **kwargs):
    return Ring(tech, **({"kind": "substrate", "inner": INNER} | kwargs))


def cmim(tech, **kwargs):
    return CmimBank(tech, **({"width": 9100} | kwargs))


DEVICES = [RingedDevice, Transistor]

# maker, one parameter past its limit, and the parameter, value and rule that the message names
REFUSED = [
    # via stack
    (ViaStack, {"rows": 0}, ["rows 0", "under 1", "row of cuts"]),
    (ViaStack, {"columns": 0}, ["columns 0", "under 1", "column of cuts"]),
    (ViaStack, {"rows": 2.0}, ["rows", "2.0", "whole number"]),
    (ViaStack, {"columns": 1.5}, ["columns", "1.5", "whole number"]),
    (ViaStack, {"rows": True}, ["rows", "True", "whole number"]),
    (ViaStack, {"rows": None}, ["rows", "None", "whole number"]),
    (ViaStack, {"top": "Metal7"}, ["unknown metal", "'Metal7'"]),
    (ViaStack, {"bottom": None}, ["unknown metal", "None"]),
    (ViaStack, {"net": ""}, ["net", "''", "letters, digits and underscores"]),
    (ViaStack, {"net": "a b"}, ["net", "'a b'", "letters, digits and underscores"]),
    (ViaStack, {"pin": "yes"}, ["pin", "'yes'", "True or False"]),
    (ViaStack, {"fit_area": ["Metal3"]}, ["fit_area", "'Metal3'", "Metal1, Metal2"]),
    (ViaStack, {"fit_area": "Metal2"}, ["fit_area", "'Metal2'", "Metal1, Metal2"]),
    # pin shape
    (PinShape, {"metal": "Metal9"}, ["unknown metal", "'Metal9'"]),
    (PinShape, {"width": 0}, ["width 0 nm", "positive"]),
    (PinShape, {"height": 0}, ["height 0 nm", "positive"]),
    (PinShape, {"width": 303}, ["width 303 nm", "5 nm grid"]),
    (PinShape, {"width": 400.0}, ["width", "400.0", "whole number of nm"]),
    (PinShape, {"net": "a-b"}, ["net", "'a-b'", "letters, digits and underscores"]),
    # ring
    (ring, {"width": 295}, ["ring width 295 nm", "under 300 nm", "Cnt.a"]),
    (ring, {"width": 303}, ["ring width 303 nm", "5 nm grid"]),
    (ring, {"width": 300.0}, ["ring width", "300.0", "whole number of nm"]),
    (ring, {"inner": (0, 0, 155, 2000)}, ["inner (0, 0, 155, 2000)", "155 by 2000 nm", "Cnt.a"]),
    (ring, {"inner": (0, 0, 3000, 155)}, ["inner (0, 0, 3000, 155)", "3000 by 155 nm", "Cnt.a"]),
    (ring, {"inner": (0, 0, 3000)}, ["inner", "(0, 0, 3000)", "four whole nm"]),
    (ring, {"inner": (0, 0, 3000.0, 2000)}, ["inner", "3000.0", "four whole nm"]),
    (ring, {"inner": None}, ["inner", "None", "four whole nm"]),
    (ring, {"kind": "ptap"}, ["ring kind", "'ptap'", "substrate, nwell"]),
    (ring, {"net": ""}, ["net", "''", "letters, digits and underscores"]),
    # MOS row
    (mos_row, {"kind": "nfet"}, ["device type", "'nfet'", "nmos, pmos"]),
    (mos_row, {"width": 295}, ["finger width 295 nm", "under 300 nm", "Cnt.a"]),
    (mos_row, {"width": 10_005}, ["finger width 10005 nm", "over 10000 nm"]),
    (mos_row, {"width": 1000.0}, ["finger width", "1000.0", "whole number of nm"]),
    (mos_row, {"length": 120}, ["gate length 120 nm", "130 nm minimum", "Gat.a"]),
    (mos_row, {"length": 135}, ["gate length 135 nm", "multiple of 10 nm"]),
    (mos_row, {"length": 130.0}, ["gate length", "130.0", "whole number of nm"]),
    (mos_row, {"gates": [], "columns": ["s"]}, ["at least one finger"]),
    (mos_row, {"gates": ["g"], "columns": ["s"]}, ["one more source or drain column than gates"]),
    (mos_row, {"gates": ["g"], "columns": ["s", None]}, ["column net", "None"]),
    (mos_row, {"rail": ""}, ["rail", "''"]),
    (mos_row, {"name": "row 1"}, ["name", "'row 1'"]),
    # inverter pair
    (InverterPair, {"fingers_a": 0}, ["fingers_a 0", "even and at least 2"]),
    (InverterPair, {"fingers_a": 3}, ["fingers_a 3", "even and at least 2"]),
    (InverterPair, {"fingers_b": 0}, ["fingers_b 0", "even and at least 2"]),
    (InverterPair, {"fingers_b": 2.0}, ["fingers_b", "2.0", "whole number"]),
    (InverterPair, {"fingers_a": None}, ["fingers_a", "None", "whole number"]),
    (InverterPair, {"width_n": 295}, ["width_n 295 nm", "under 300 nm", "Cnt.a"]),
    (InverterPair, {"width_n": 10_005}, ["width_n 10005 nm", "over 10000 nm"]),
    (InverterPair, {"width_p": 295}, ["width_p 295 nm", "under 300 nm", "Cnt.a"]),
    (InverterPair, {"width_p": 10_005}, ["width_p 10005 nm", "over 10000 nm"]),
    (InverterPair, {"width_p": 2000.0}, ["width_p", "2000.0", "whole number of nm"]),
    (InverterPair, {"length": 120}, ["gate length 120 nm", "Gat.a"]),
    (InverterPair, {"length": 575}, ["gate length 575 nm", "multiple of 10 nm"]),
    (InverterPair, {"length": 580.0}, ["gate length", "580.0", "whole number of nm"]),
    (InverterPair, {"pattern": 5}, ["pattern", "5", "letters A and B"]),
    (InverterPair, {"pattern": "AAB"}, ["pattern 'AAB'", "gives A 4 and B 2 fingers"]),
    (InverterPair, {"gates": "shared"}, ["gates", "'shared'", "'common' or 'split'"]),
    (InverterPair, {"name": "pair-1"}, ["name", "'pair-1'"]),
    # current mirror
    (CurrentMirror, {"kind": "npn"}, ["device type", "'npn'"]),
    (CurrentMirror, {"width": 295}, ["finger width 295 nm", "Cnt.a"]),
    (CurrentMirror, {"width": 10_005}, ["finger width 10005 nm", "over 10000 nm"]),
    (CurrentMirror, {"width": 2000.0}, ["finger width", "2000.0", "whole number of nm"]),
    (CurrentMirror, {"length": 120}, ["gate length 120 nm", "Gat.a"]),
    (CurrentMirror, {"length": 505}, ["gate length 505 nm", "multiple of 10 nm"]),
    (CurrentMirror, {"units": 0}, ["units 0", "at least one diode unit"]),
    (CurrentMirror, {"units": 1.0}, ["units", "1.0", "whole number"]),
    (CurrentMirror, {"ratio": 0}, ["ratio 0", "whole number of output units per diode unit"]),
    (CurrentMirror, {"ratio": 2.0}, ["ratio 2.0", "whole number of output units per diode unit"]),
    (CurrentMirror, {"ratio": True}, ["ratio True", "whole number of output units per diode unit"]),
    (CurrentMirror, {"pattern": "AAB"}, ["pattern 'AAB'", "gives A 4 and B 2 fingers"]),
    (CurrentMirror, {"ring_width": 295}, ["ring width 295 nm", "Cnt.a"]),
    (CurrentMirror, {"ring_width": 303}, ["ring width 303 nm", "5 nm grid"]),
    (CurrentMirror, {"ring_width": 300.0}, ["ring width", "300.0", "whole number of nm"]),
    (CurrentMirror, {"name": "m 1"}, ["name", "'m 1'"]),
    # rppd array
    (RppdArray, {"width": 495}, ["unit width 495 nm", "under 500 nm", "Rppd.a"]),
    (RppdArray, {"length": 495}, ["unit length 495 nm", "under 500 nm", "Rppd.e"]),
    (RppdArray, {"width": 1000.0}, ["unit width", "1000.0", "whole number of nm"]),
    (RppdArray, {"count": 0}, ["count", "0", "at least one unit"]),
    (RppdArray, {"count": 2.0}, ["count", "2.0", "at least one unit"]),
    (RppdArray, {"connection": "chain"}, ["connection", "'chain'", "'series' or 'parallel'"]),
    (RppdArray, {"ring_width": 295}, ["ring width 295 nm", "Cnt.a"]),
    (RppdArray, {"ring_width": 303}, ["ring width 303 nm", "5 nm grid"]),
    (RppdArray, {"ring_width": 500.0}, ["ring width", "500.0", "whole number of nm"]),
    (RppdArray, {"name": "rf/1"}, ["name", "'rf/1'"]),
    # cap_cmim bank
    (cmim, {"width": 1135}, ["unit width 1135 nm", "1140 nm", "MIM.a"]),
    (cmim, {"width": 1140}, ["unit area 1.2996 um2", "1.3 um2", "MIM.f"]),
    (cmim, {"width": 75_005, "length": 75_000}, ["unit area 5625.38 um2", "5625 um2", "MIM.g"]),
    (cmim, {"rows": 0}, ["at least one unit", "0 x 1"]),
    (cmim, {"columns": 0}, ["at least one unit", "1 x 0"]),
    (cmim, {"rows": 2.0}, ["rows", "2.0", "whole number"]),
    (cmim, {"ring_width": 295}, ["ring width 295 nm", "Cnt.a"]),
    (cmim, {"ring_width": 303}, ["ring width 303 nm", "5 nm grid"]),
    (cmim, {"ring_width": 300.0}, ["ring width", "300.0", "whole number of nm"]),
    (cmim, {"name": "cc 1"}, ["name", "'cc 1'"]),
]

REFUSED_DEVICE = [
    ({"kind": "nfet"}, ["device type", "'nfet'"]),
    ({"kind": None}, ["device type", "None"]),
    ({"width": 295}, ["finger width 295 nm", "under 300 nm", "Cnt.a"]),
    ({"width": 10_005}, ["finger width 10005 nm", "over 10000 nm"]),
    ({"width": 1002}, ["finger width 1002 nm", "5 nm grid"]),
    ({"width": 1000.0}, ["finger width", "1000.0", "whole number of nm"]),
    ({"width": "1u"}, ["finger width", "'1u'", "whole number of nm"]),
    ({"fingers": 0}, ["fingers 0", "at least one finger"]),
    ({"fingers": 1}, ["fingers 1", "even count"]),
    ({"fingers": 3}, ["fingers 3", "even count"]),
    ({"fingers": 2.0}, ["fingers", "2.0", "whole number"]),
    ({"length": 120}, ["gate length 120 nm", "130 nm minimum", "Gat.a"]),
    ({"length": 135}, ["gate length 135 nm", "multiple of 10 nm"]),
    ({"length": 130.0}, ["gate length", "130.0", "whole number of nm"]),
    ({"ring_width": 295}, ["ring width 295 nm", "under 300 nm", "Cnt.a"]),
    ({"ring_width": 303}, ["ring width 303 nm", "5 nm grid"]),
    ({"ring_width": 500.0}, ["ring width", "500.0", "whole number of nm"]),
    ({"name": "a b"}, ["name", "'a b'"]),
]

# the value just inside each limit, drawn to the end
ACCEPTED = [
    (ViaStack, {"rows": 1, "columns": 1}),
    (ViaStack, {"fit_area": ["Metal2"]}),
    (PinShape, {"width": 5, "height": 5}),
    (ring, {"width": 300}),
    (ring, {"width": 305}),
    (ring, {"inner": (0, 0, 160, 160)}),
    (mos_row, {"width": 300}),
    (mos_row, {"width": 10_000}),
    (mos_row, {"length": 130}),
    (mos_row, {"length": 140}),
    (InverterPair, {"fingers_a": 2, "fingers_b": 2}),
    (InverterPair, {"width_n": 300, "width_p": 300}),
    (InverterPair, {"width_n": 10_000, "width_p": 10_000}),
    (InverterPair, {"length": 140}),
    (CurrentMirror, {"width": 300, "units": 1, "ratio": 1}),
    (CurrentMirror, {"width": 10_000, "length": 130}),
    (CurrentMirror, {"ring_width": 300}),
    (CurrentMirror, {"ring_width": 305}),
    (RppdArray, {"width": 500, "length": 500, "count": 1}),
    (RppdArray, {"ring_width": 300}),
    (RppdArray, {"ring_width": 305}),
    (cmim, {"width": 1145}),
    (cmim, {"rows": 1, "columns": 1, "ring_width": 300}),
    (cmim, {"ring_width": 305}),
]

ACCEPTED_DEVICE = [
    {"width": 300},
    {"width": 10_000},
    {"fingers": 2},
    {"length": 130},
    {"length": 140},
    {"ring_width": 300},
    {"ring_width": 305},
]


def label(case):
    return f"{getattr(case[0], '__name__', case[0])}-{case[1]}"


@pytest.mark.parametrize("maker, kwargs, fragments", REFUSED, ids=[label(case) for case in REFUSED])
def test_parameter_past_its_limit_is_refused_when_made(tech, maker, kwargs, fragments):
    with pytest.raises(LayoutError) as refused:
        maker(tech, **kwargs)
    message = str(refused.value)
    assert all(fragment in message for fragment in fragments), message


@pytest.mark.parametrize("maker", DEVICES)
@pytest.mark.parametrize("kwargs, fragments", REFUSED_DEVICE, ids=[str(case[0]) for case in REFUSED_DEVICE])
def test_device_parameter_past_its_limit_is_refused_when_made(tech, maker, kwargs, fragments):
    with pytest.raises(LayoutError) as refused:
        maker(tech, **kwargs)
    message = str(refused.value)
    assert all(fragment in message for fragment in fragments), message


@pytest.mark.parametrize("maker, kwargs", ACCEPTED, ids=[label(case) for case in ACCEPTED])
def test_parameter_at_its_limit_draws(tech, maker, kwargs):
    assert not maker(tech, **kwargs).drawing.bbox().empty()


@pytest.mark.parametrize("maker", DEVICES)
@pytest.mark.parametrize("kwargs", ACCEPTED_DEVICE, ids=str)
def test_device_parameter_at_its_limit_draws(tech, maker, kwargs):
    assert not maker(tech, **kwargs).drawing.bbox().empty()


def test_via_test_refuses_a_stack_of_no_cuts(tech):
    with pytest.raises(LayoutError, match="rows 0 is under 1"):
        ViaTest(tech, "Metal1", "Metal2", 0, 1)


# names

# one parameter changed at a time from the base
VARIANTS = {
    "ring": (ring, {}, [{"kind": "nwell"}, {"inner": (0, 0, 3000, 2500)}, {"inner": (500, -500, 3500, 1500)},
                        {"width": 500}, {"net": "vdd"}]),
    "via": (ViaStack, {"bottom": "Metal1", "top": "Metal3"},
            [{"bottom": "Metal2"}, {"top": "Metal4"}, {"rows": 2}, {"columns": 2}, {"net": "vdd"}, {"pin": False},
             {"fit_area": False}, {"fit_area": ["Metal2"]}, {"fit_area": ["Metal3"]}]),
    "pin": (PinShape, {"metal": "Metal2"}, [{"metal": "Metal3"}, {"net": "out"}, {"width": 1000}, {"height": 1000}]),
    "viatest": (ViaTest, {"bottom": "Metal1", "top": "Metal3"},
                [{"bottom": "Metal2"}, {"top": "Metal4"}, {"rows": 2}, {"columns": 2}]),
    "device": (RingedDevice, {}, [{"kind": "pmos"}, {"width": 2000}, {"fingers": 4}, {"length": 500},
                                  {"ring_width": 500}]),
    "transistor": (Transistor, {}, [{"kind": "pmos"}, {"width": 2000}, {"fingers": 4}, {"length": 500},
                                    {"ring_width": 500}]),
    "inverters": (InverterPair, {"fingers_a": 4, "fingers_b": 2},
                  [{"fingers_a": 6}, {"fingers_b": 4}, {"width_n": 2000}, {"width_p": 1000}, {"length": 500},
                   {"pattern": "AAB"}, {"gates": "split"}]),
    "mirror": (CurrentMirror, {"ratio": 2}, [{"kind": "pmos"}, {"width": 1000}, {"length": 130}, {"units": 2},
                                             {"ratio": 3}, {"pattern": "ABB"}, {"ring_width": 500}]),
    "rppd": (RppdArray, {}, [{"width": 2000}, {"length": 3000}, {"count": 3}, {"connection": "parallel"},
                             {"ring_width": 500}]),
    "cmim": (cmim, {"width": 6000}, [{"width": 7000}, {"length": 8000}, {"rows": 2}, {"columns": 2},
                                     {"ring_width": 500}]),
}


@pytest.mark.parametrize("family", sorted(VARIANTS))
def test_one_parameter_changed_changes_the_name(tech, family):
    maker, base, changes = VARIANTS[family]
    names = [maker(tech, **base).cell] + [maker(tech, **(base | change)).cell for change in changes]
    assert len(set(names)) == len(names), names


@pytest.mark.parametrize("family", sorted(VARIANTS))
def test_every_change_draws_differently(tech, family):
    maker, base, changes = VARIANTS[family]
    drawings = [maker(tech, **(base | change)).drawing for change in [{}] + changes]
    shapes = [(sorted((layer, shape.to_s()) for layer, shape in drawing.rects + drawing.polygons),
               sorted((name, layer, shape.to_s()) for name, (layer, shape) in drawing.pins.items()))
              for drawing in drawings]
    assert all(shapes[0] != other for other in shapes[1:])


@pytest.mark.parametrize("maker, kwargs, name", [
    (InverterPair, {"fingers_a": 2, "fingers_b": 2, "width_n": 1000, "width_p": 2000}, "invpair_a2_b2_n1000_p2000_common"),
    (InverterPair, {"fingers_a": 4, "fingers_b": 2, "length": 130, "pattern": "ABA"}, "invpair_a4_b2_n1000_p2000_common"),
    (InverterPair, {"fingers_a": 4, "fingers_b": 2, "pattern": "AAB"}, "invpair_a4_b2_n1000_p2000_aab_common"),
    (InverterPair, {"length": 580, "gates": "split"}, "invpair_a2_b2_n1000_p2000_l580_split"),
    (CurrentMirror, {"width": 1500, "units": 2, "ratio": 11}, "mirror_n_w1500_l500_u2_r11"),
    (CurrentMirror, {"ratio": 2, "pattern": "ABB", "ring_width": 500}, "mirror_n_w2000_l500_u1_r2_abb_ring500"),
    (RppdArray, {"ring_width": 500}, "rppd_series_w1000_l2000_n2_ring500"),
    (cmim, {"ring_width": 500}, "cmim_w9100_l9100_1x1_ring500"),
    (RingedDevice, {"ring_width": 500}, "nmos_w1000_nf2_l130_r500"),
    (Transistor, {"kind": "pmos"}, "pmoss_w1000_nf2_l130"),
    (ViaTest, {"bottom": "Metal2", "top": "Metal3", "columns": 2}, "viatest_m2_m3_1x2"),
    (ViaStack, {}, "via_m1_m2_1x1"),
    (ViaStack, {"pin": False, "fit_area": False, "net": "g"}, "via_m1_m2_1x1_unfitted_nopin_net_g"),
    (PinShape, {"metal": "Metal2"}, "pin_m2"),
    (ring, {}, "ring_sub_3000x2000"),
    (ring, {"inner": (-500, 0, 2500, 2000), "width": 500}, "ring_sub_3000x2000_at_m500_0_w500"),
])
def test_names_leave_out_defaults(tech, maker, kwargs, name):
    assert maker(tech, **kwargs).cell == name


def test_signed_off_cells_are_the_catalogue(tech):
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(catalogue(tech))
