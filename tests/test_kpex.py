"""Extraction comparison, the KLayout-PEX netlist conversion and the net labels, on small worked netlists."""

import re

import pytest

from horizon_rx.measure import compare_extraction, kpex
from horizon_rx.measure.compare_extraction import (
    ComparisonError, compare, feedback_wiring, main, path_terminals, read_extraction, resistance_to, signal_paths,
)
from horizon_rx.measure.kpex import ExtractionError, change, convert, flagged, limit_corners, node_name, report
from horizon_rx.measure.kpex_label import LabelError, label_points

FEMTO = 1e-15
NETS = ("in", "out")


@pytest.fixture
def magic(cases):
    return read_extraction(cases / "extraction_magic.spice")


@pytest.fixture
def klayout(cases):
    return read_extraction(cases / "extraction_klayout.spice")


# capacitance

def test_totals_per_net(magic, klayout):
    # a capacitor between two nodes of net in, 3 fF, adds nothing
    assert magic.nets["in"] == pytest.approx(2.5 * FEMTO)
    assert magic.nets["out"] == pytest.approx(2.0 * FEMTO)
    assert klayout.nets["in"] == pytest.approx(2.75 * FEMTO)
    assert klayout.nets["out"] == pytest.approx(2.25 * FEMTO)
    assert klayout.pair("out", "in") == pytest.approx(0.25 * FEMTO)


EXPECTED = {
    "in total": (2.5, 2.75), "out total": (2.0, 2.25),
    "in to vss": (2.0, 2.5), "out to vss": (1.5, 2.0),
    "in to out": (0.5, 0.25),
}


def test_known_differences(magic, klayout):
    rows = {label: (before, after, change) for label, before, after, change in compare(magic, klayout, NETS)}
    assert rows.keys() == EXPECTED.keys()
    for label, (before, after) in EXPECTED.items():
        assert rows[label][:2] == pytest.approx((before, after))
        assert rows[label][2] == pytest.approx(100 * (after - before) / before)
    assert rows["in to out"][2] == pytest.approx(-50)


def test_either_order(magic, klayout):
    forward = compare(magic, klayout, NETS)
    backward = compare(klayout, magic, NETS)
    for (label, before, after, _), (same, after_back, before_back, change) in zip(forward, backward):
        assert label == same
        assert (before, after) == pytest.approx((before_back, after_back))
        assert change == pytest.approx(100 * (before - after) / after)


def test_missing_net_fails(magic, klayout):
    with pytest.raises(ComparisonError, match="no capacitor on net n1"):
        compare(magic, klayout, ("in", "n1"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ComparisonError, match="cannot read the netlist"):
        read_extraction(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    (".subckt tia in vss\nC0 in vss 2x\n.ends\n", "not a SPICE number"),
    (".subckt tia in vss\nC0 in 2f\n.ends\n", "not name, two nodes and a value"),
    (".subckt tia in vss\nQ0 in vss vss npn\n.ends\n", "not a device"),
    ("C0 in vss 2f\n", "0 subcircuits"),
    (".subckt a in\n.ends\n.subckt b in\n.ends\n", "2 subcircuits"),
    (".subckt tia in vss\nX0 in vss rppd w=1u\n.ends\n", "no capacitor between two nets"),
    ("\x00\x01garbage", "0 subcircuits"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(ComparisonError, match=message):
        read_extraction(path)


def test_command_fails_on_a_missing_netlist(cases, tmp_path, capsys):
    assert main([str(cases / "extraction_magic.spice"), str(tmp_path / "absent.spice"), "--nets", "in"]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err


def test_command_prints_both(cases, capsys):
    assert main([str(cases / "extraction_magic.spice"), str(cases / "extraction_klayout.spice"),
                 "--nets", "in", "out", "--resistor", "out", "in", "--labels", "magic", "klayout",
                 "--no-paths"]) == 0
    printed = capsys.readouterr().out
    assert "in to out" in printed and "-50.0 %" in printed
    assert "magic: no wiring resistors" in printed
    assert "97.5 ohm in series" in printed


# wiring resistance

def test_feedback_wiring(magic, klayout):
    # Magic's 1e15 ohm to ground joins two nets and is no wiring
    assert feedback_wiring(magic, ("out", "in")) == {}
    # in: 20 ohm, then 10 to the pin and 30 to the gate in parallel
    # out: two 60 ohm in parallel, then 40 to the drain; the pin has no node in the network
    assert feedback_wiring(klayout, ("out", "in")) == pytest.approx({"in": 27.5, "out": 70.0})


def test_resistance_of_an_island_is_none():
    resistors = [("a", "b", 10.0), ("c", "d", 5.0)]
    assert resistance_to(resistors, "a", {"d"}) is None
    assert resistance_to(resistors, "a", {"b", "d"}) == pytest.approx(10.0)


def test_no_feedback_resistor_fails(klayout):
    with pytest.raises(ComparisonError, match="0 resistors between n1 and in"):
        feedback_wiring(klayout, ("n1", "in"))


# KLayout-PEX netlist conversion

KPEX = """\
*** NGSPICE file created by KLayout-PEX
.SUBCKT tia g2 in vdd out pd vss
X$1 \\$24 g2.P1.GatPoly in vss sg13_lv_nmos w=1e-06 l=1.3e-07
+ as=1.9e-13 ad=1.9e-13
X$2 in.P0.MIM g2.P0.Metal5 cap_cmim w=9.1e-06 l=9.1e-06 m=1
X$3 in.P8.GatPoly out.P8.GatPoly vss rppd w=1e-06 l=1.1e-06 ps=0 b=0 m=1
Rext_1 \\$24 \\$24.$3.Metal1 17
Cext_1 g2 vss 0.25f
.ENDS tia
"""


def test_convert():
    lines = convert(KPEX).splitlines()
    assert lines[1] == ".subckt tia in out pd vdd vss"
    assert lines[2] == ("X1 net24 g2.P1.GatPoly in vss sg13_lv_nmos w=1e-06 l=1.3e-07 "
                        "as=1.9e-13 ad=1.9e-13 pre_layout=0")
    assert lines[3] == "X2 in.P0.MIM g2.P0.Metal5 cap_cmim w=9.1e-06 l=9.1e-06 m=1"
    assert lines[4] == "X3 in.P8.GatPoly out.P8.GatPoly vss rppd w=1e-06 l=1.1e-06 ps=0 b=0 m=1 postsim=1"
    assert lines[5] == "Rext_1 net24 net24.x3.Metal1 17"
    assert lines[-1] == ".ends tia"


def test_convert_keeps_one_postsim():
    text = KPEX.replace("b=0 m=1", "b=0 m=1 postsim=0")
    line = next(line for line in convert(text).splitlines() if " rppd " in line)
    assert line.endswith("m=1 postsim=1") and line.count("postsim") == 1


def test_node_names():
    assert node_name("\\$12.$3.Metal1") == "net12.x3.Metal1"
    assert node_name("n1.P8.GatPoly") == "n1.P8.GatPoly"


@pytest.mark.parametrize("text, message", [
    (KPEX.replace(" pd ", " "), "no port pd"),
    (KPEX.replace("Cext_1 g2 vss", "Cext_1 g2"), "not name, two nodes and a value"),
    (KPEX + ".SUBCKT other a\n.ENDS other\n", "2 subcircuits"),
    (KPEX.replace("Cext_1", "Q1"), "not a resistor, capacitor or subcircuit"),
])
def test_convert_refuses(text, message):
    with pytest.raises(ExtractionError, match=message):
        convert(text)


def test_netlist_command_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    output = tmp_path / "tia.spice"
    assert kpex.main(["netlist", str(tmp_path / "absent.spice"), str(output)]) == 1
    assert "cannot read" in capsys.readouterr().err
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\xff\xfe\x00 not a netlist")
    assert kpex.main(["netlist", str(garbled), str(output)]) == 1
    assert "cannot read" in capsys.readouterr().err
    garbled.write_text("Cext_1 g2 vss 0.25f\n")
    assert kpex.main(["netlist", str(garbled), str(output)]) == 1
    assert "0 subcircuits" in capsys.readouterr().err
    assert not output.exists()


# net labels

def test_label_points():
    wires = {"n1": {"routed": [["Via1", 0, 0, 190, 190], ["Metal2", 100, 200, 300, 400]]}}
    assert label_points(wires) == {"n1": ("Metal2", 200, 300)}


def test_label_needs_metal():
    with pytest.raises(LabelError, match="no Metal1 or Metal2 box"):
        label_points({"n1": {"routed": [["Metal3", 0, 0, 10, 10]]}})


# signal paths

PATHS = """\
.subckt tia in out n1 g2 vdd vss
X1 n1.p0.nsd in.p0.gatpoly vss vss sg13_lv_nmos w=1e-06 l=1.3e-07
X2 n1.p1.psd g2.p0.gatpoly vdd vdd sg13_lv_pmos w=1e-06 l=1.3e-07
X3 in.p1.gatpoly n1.p2.gatpoly vss rppd w=1e-06 l=1.1e-06
X4 in.p2.mim g2.p1.metal5 cap_cmim w=9.1e-06 l=9.1e-06
C1 in.x1.metal1 vss 1f
R1 in in.x1.metal1 10
R2 in.x1.metal1 in.p1.gatpoly 20
R3 in.x1.metal1 in.p0.gatpoly 30
R4 in in.p2.mim 4
R5 n1.p0.nsd n1.x2.metal1 6
R6 n1.p1.psd n1.x2.metal1 6
R7 n1.x2.metal1 n1.p2.gatpoly 12
R8 g2.p1.metal5 g2.p0.gatpoly 50
.ends tia
"""
SOME_PATHS = (
    ("in", ("pin",), ("Rf",)),
    ("in", ("pin",), ("M1",)),
    ("in", ("pin",), ("Cc",)),
    ("n1", ("M1", "M2"), ("Rf",)),
    ("g2", ("Cc",), ("M2",)),
)


@pytest.fixture
def paths_netlist(tmp_path):
    path = tmp_path / "paths.spice"
    path.write_text(PATHS)
    return read_extraction(path)


def test_signal_paths(paths_netlist):
    # the two drains of n1 are joined, so their 6 ohm arms count as 3
    assert signal_paths(paths_netlist, SOME_PATHS) == [
        ("in", "pin", "Rf", pytest.approx(30.0)),
        ("in", "pin", "M1", pytest.approx(40.0)),
        ("in", "pin", "Cc", pytest.approx(4.0)),
        ("n1", "M1+M2", "Rf", pytest.approx(15.0)),
        ("g2", "Cc", "M2", pytest.approx(50.0)),
    ]


def test_command_fails_without_the_signal_paths(cases, capsys):
    assert main([str(cases / "extraction_magic.spice"), str(cases / "extraction_klayout.spice"),
                 "--nets", "in", "out", "--resistor", "out", "in"]) == 1
    assert "has no rppd for Rf" in capsys.readouterr().err


def test_command_prints_the_paths_in_ohms(tmp_path, monkeypatch, capsys):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(PATHS)
    second.write_text(PATHS.replace("g2.p0.gatpoly 50", "g2.p0.gatpoly 62"))
    monkeypatch.setattr(compare_extraction, "signal_paths", lambda extraction: signal_paths(extraction, SOME_PATHS))
    assert main([str(first), str(second), "--nets", "in"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^g2 Cc to M2 +50\.00 +62\.00 +\+12\.00$", printed, re.MULTILINE)
    assert re.search(r"^in pin to Rf +30\.00 +30\.00 +\+0\.00$", printed, re.MULTILINE)


def test_signal_paths_without_resistors(magic):
    assert signal_paths(magic) == []


def test_signal_path_needs_its_device(paths_netlist):
    with pytest.raises(ComparisonError, match="no sg13_lv_nmos for M3"):
        signal_paths(paths_netlist, (("n1", ("M1",), ("M3",)),))


def test_signal_path_needs_a_pin(paths_netlist):
    with pytest.raises(ComparisonError, match="s3 is not a port"):
        path_terminals(paths_netlist, "s3", ("pin",))


def test_signal_path_cut_in_two(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(PATHS.replace("R8 g2.p1.metal5 g2.p0.gatpoly 50\n", "R8 g2.p1.metal5 g2.x9.metal5 50\n"))
    with pytest.raises(ComparisonError, match="g2 from Cc to M2: .* not connected"):
        signal_paths(read_extraction(path), (("g2", ("Cc",), ("M2",)),))


# rows on both netlists

LIMITS = """\
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"

[[spec]]
name = "bandwidth"
figure = "ac.bw_ghz"
unit = "GHz"

[[spec]]
name = "transimpedance"
figure = "ac.zt_dbohm"
unit = "dBohm"

[[spec]]
name = "bandwidth_mc"
figure = "ac.bw_ghz"
samples = 30
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_corners_of_the_limits(limits):
    assert limit_corners(limits) == ["tt", "ss_hot"]
    assert kpex.spec_rows(limits) == [("bandwidth", "ac", "bw_ghz", "GHz"),
                                      ("transimpedance", "ac", "zt_dbohm", "dBohm")]


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the limits"),
    ("[[corner]\nname = ", "cannot read the limits"),
    ('[[spec]]\nname = "bandwidth"\n', "names no corners"),
    ('[[corner]]\ntemp = 27\n', "a corner without a name"),
])
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ExtractionError, match=message):
        limit_corners(path)


def test_flag_just_past_the_limit():
    assert flagged(10.0, 10.501, "GHz", 5)
    assert not flagged(10.0, 10.499, "GHz", 5)
    assert flagged(10.0, 9.499, "GHz", 5)
    assert not flagged(10.0, 9.501, "GHz", 5)
    assert not flagged(10.0, 10.5, "GHz", 5)
    # dB figures are compared in dB and never marked
    assert change(49.5, 50.0, "dBohm") == pytest.approx(0.5)
    assert not flagged(40.0, 50.0, "dBohm", 5)
    assert not flagged(None, 10.0, "GHz", 5)


def test_report_marks_and_fails_on_a_missing_figure(capsys):
    rows = [("bandwidth", "tt", "GHz", 6.84, 7.25), ("bandwidth", "ss_hot", "GHz", 6.10, 6.30),
            ("transimpedance", "tt", "dBohm", 49.56, 49.73)]
    assert report(rows, {}, 5)
    printed = capsys.readouterr().out.splitlines()
    assert printed[1].endswith("+6.0 %  over 5 %")
    assert printed[2].endswith("+3.3 %")
    assert printed[3].endswith("+0.17 dB")
    assert not report(rows + [("bandwidth", "ff_hot", "GHz", None, 7.0)], {}, 5)
    assert not report([("bandwidth", "ff_hot", "GHz", 7.0, None)], {}, 5)


@pytest.mark.parametrize("arguments, message", [
    ({"corners": ["tt", "ff_cold"]}, "ff_cold is no corner"),
    ({"benches": ["ac", "eye"]}, "no bench eye"),
    ({"jobs": 0}, "0 jobs"),
])
def test_rerun_refuses_what_it_cannot_run(tmp_path, limits, arguments, message):
    with pytest.raises(ExtractionError, match=message):
        kpex.rerun(tmp_path, tmp_path / "tia.spice", tmp_path / "out", limits=limits, **arguments)


def test_rerun_needs_the_netlist_and_the_decks(tmp_path, limits, monkeypatch):
    with pytest.raises(ExtractionError, match="cannot read the netlist"):
        kpex.rerun(tmp_path, tmp_path / "absent.spice", tmp_path / "out", limits=limits)
    netlist = tmp_path / "tia.spice"
    netlist.write_text(".subckt tia in out pd vdd vss\n.ends tia\n")
    monkeypatch.setattr(kpex, "spiceinit", lambda: "")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value\n")
    with pytest.raises(ExtractionError, match="no deck .*ac/tt_cload_50f_cpd_100f"):
        kpex.rerun(tmp_path, netlist, tmp_path / "out", limits=limits)


def test_rerun_needs_signoffs_figures(tmp_path, limits, monkeypatch):
    netlist = tmp_path / "tia.spice"
    netlist.write_text(".subckt tia in out pd vdd vss\n.ends tia\n")
    monkeypatch.setattr(kpex, "spiceinit", lambda: "")
    with pytest.raises(ExtractionError, match="cannot read signoff's figures"):
        kpex.rerun(tmp_path, netlist, tmp_path / "out", limits=limits)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value\nbandwidth,tt,fast\n")
    with pytest.raises(ExtractionError, match="cannot read signoff's figures"):
        kpex.rerun(tmp_path, netlist, tmp_path / "out", limits=limits)


def test_rerun_command_marks_a_move_just_past_5_percent(monkeypatch, capsys):
    # 6.402 GHz against 6.096 GHz is +5.02 %, and 6.400 GHz is +4.99 %
    rows = [("bandwidth", "ss_hot", "GHz", 6.096, 6.402), ("bandwidth", "tt", "GHz", 6.096, 6.400)]
    monkeypatch.setattr(kpex, "rerun", lambda *arguments: (rows, {("ac", "ss_hot"): 140.0}))
    assert kpex.main(["rerun", "run", "tia.spice", "out"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[1].endswith("+5.0 %  over 5 %")
    assert printed[2].endswith("+5.0 %")
    assert printed[3] == "run ac ss_hot: 140 s"


def test_rerun_command_fails_on_a_missing_figure(monkeypatch, capsys):
    rows = [("bandwidth", "ss_hot", "GHz", 6.096, None)]
    monkeypatch.setattr(kpex, "rerun", lambda *arguments: (rows, {}))
    assert kpex.main(["rerun", "run", "tia.spice", "out"]) == 1
    captured = capsys.readouterr()
    assert "missing" in captured.out
    assert "a figure is missing on one side" in captured.err


def test_rerun_command_fails_on_an_unreadable_run(tmp_path, limits, capsys):
    assert kpex.main(["rerun", str(tmp_path), str(tmp_path / "absent.spice"), str(tmp_path / "out"),
                      "--limits", str(limits)]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
