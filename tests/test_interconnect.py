"""The interconnect-corner check: its figure arithmetic, its inputs, and the own flow against signoff's netlist."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from horizon_rx.measure.interconnect import (
    CASES, Case, InterconnectError, deck, main, moved, parse_case, report, rows_of, run_deck, signoff_figures,
    status, worst,
)
from horizon_rx.measure.rc_extraction import Extraction, extract

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tia.limits.toml"
RUN = ROOT / "build" / "signoff" / "tia"
GDS = ROOT / "build" / "gds" / "tia.gds"

BANDWIDTH = {"name": "bandwidth", "min": 7, "unit": "GHz"}
NOISE = {"name": "noise", "max": 2.5, "unit": "uA"}
HOT, COLD = Case("ss_hot", "hrhc", 85), Case("ss_cold", "hrhc", 85)


# figure arithmetic

def test_signoff_moved_by_the_variant():
    assert moved(5.44, 5.46, 4.10) == pytest.approx(4.08)
    assert moved(45.59, 45.59, 45.74) == pytest.approx(45.74)


def test_change_of_either_sign_moves_the_figure_its_way():
    # the same two runs in both orders: the variant's side decides
    assert status(moved(7.05, 7.10, 7.04), BANDWIDTH) == "missed"
    assert status(moved(7.05, 7.04, 7.10), BANDWIDTH) == "met"
    assert status(moved(2.45, 2.40, 2.46), NOISE) == "missed"
    assert status(moved(2.45, 2.46, 2.40), NOISE) == "met"


@pytest.mark.parametrize("value, verdict", [(6.999, "missed"), (7.0, "met"), (7.001, "met")])
def test_just_past_a_lower_limit(value, verdict):
    assert status(value, BANDWIDTH) == verdict


@pytest.mark.parametrize("value, verdict", [(2.5001, "missed"), (2.5, "met"), (2.4999, "met")])
def test_just_past_an_upper_limit(value, verdict):
    assert status(value, NOISE) == verdict


@pytest.mark.parametrize("figures", [[(HOT, 4.08), (COLD, 4.23)], [(COLD, 4.23), (HOT, 4.08)]])
def test_worst_against_a_lower_limit_is_the_least(figures):
    assert worst(figures, BANDWIDTH) == (HOT, 4.08)


@pytest.mark.parametrize("figures", [[(HOT, 1.42), (COLD, 1.76)], [(COLD, 1.76), (HOT, 1.42)]])
def test_worst_against_an_upper_limit_is_the_greatest(figures):
    assert worst(figures, NOISE) == (COLD, 1.76)


@pytest.mark.parametrize("arguments", [
    (None, 5.46, 4.10), (5.44, None, 4.10), (5.44, 5.46, None),
    ("5.44 GHz", 5.46, 4.10), (5.44, float("nan"), 4.10), (5.44, 5.46, float("inf")), (True, 5.46, 4.10),
])
def test_missing_or_garbled_figure_fails(arguments):
    with pytest.raises(InterconnectError, match="not a number"):
        moved(*arguments)


def test_garbled_figure_cannot_be_judged():
    with pytest.raises(InterconnectError, match="not a number"):
        status("7.1", BANDWIDTH)
    with pytest.raises(InterconnectError, match="not a number"):
        worst([(HOT, 4.08), (COLD, None)], BANDWIDTH)


def test_row_without_a_limit_fails():
    with pytest.raises(InterconnectError, match="no limit"):
        status(5.0, {"name": "bandwidth"})
    with pytest.raises(InterconnectError, match="two limits"):
        worst([(HOT, 1.0)], {"name": "window", "min": 0, "max": 2})
    with pytest.raises(InterconnectError, match="no figure"):
        worst([], BANDWIDTH)


# inputs

def test_rows_from_the_limits_file():
    rows = rows_of(LIMITS)
    assert {name: (bench, figure) for name, (_, bench, figure) in rows.items()} == {
        "transimpedance": ("ac", "zt_dbohm"), "bandwidth": ("ac", "bw_ghz"),
        "noise": ("noise", "irn_ua"), "power": ("dc", "power_mw"),
    }
    assert rows["bandwidth"][0]["min"] == 7 and rows["noise"][0]["max"] == 2.5


def test_missing_row_figure_or_limits_file_fails(tmp_path):
    with pytest.raises(InterconnectError, match="has no row bandwidth_floor"):
        rows_of(LIMITS, ("bandwidth", "bandwidth_floor"))
    with pytest.raises(InterconnectError, match="row bandwidth names no bench and figure"):
        rows_of(ROOT / "tests" / "cases" / "rows_limits.toml", ("bandwidth",))
    with pytest.raises(InterconnectError, match="does not exist"):
        rows_of(tmp_path / "absent.toml")


def values_file(folder, lines):
    path = Path(folder) / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return folder


def test_signoff_figures_on_the_layout_only(tmp_path):
    folder = values_file(tmp_path, ["bandwidth,ss_hot cload=50f cpd=100f,7.8,GHz,schematic",
                                    "bandwidth,ss_hot cload=50f cpd=100f,5.4425,GHz,layout",
                                    "bandwidth,ss_hot cload=50f cpd=100f sample 1,5.3,GHz,layout"])
    assert signoff_figures(folder, ["bandwidth"], ["ss_hot"]) == {("bandwidth", "ss_hot"): 5.4425}


@pytest.mark.parametrize("lines, message", [
    (["bandwidth,ss_cold cload=50f cpd=100f,5.7,GHz,layout"], "no figure of row bandwidth at ss_hot"),
    (["bandwidth,ss_hot cload=50f cpd=100f,5.4425,GHz,schematic"], "no figure of row bandwidth at ss_hot"),
    (["bandwidth,ss_hot cload=50f cpd=100f,5.4 GHz,GHz,layout"], "not a number"),
    (["bandwidth,ss_hot cload=50f cpd=100f,5.4"], "fields"),
])
def test_missing_or_garbled_signoff_figure_fails(tmp_path, lines, message):
    with pytest.raises(InterconnectError, match=message):
        signoff_figures(values_file(tmp_path, lines), ["bandwidth"], ["ss_hot"])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(InterconnectError, match="does not exist"):
        signoff_figures(tmp_path, ["bandwidth"], ["ss_hot"])


def test_missing_or_foreign_deck_fails(tmp_path):
    with pytest.raises(InterconnectError, match="has no deck"):
        deck(tmp_path, "ac", "ss_hot")
    path = tmp_path / "spec" / "ac" / "ss_hot_cload_50f_cpd_100f" / "run.sp"
    path.parent.mkdir(parents=True)
    path.write_text("title\n.include tia.spice\n.end\n")
    with pytest.raises(InterconnectError, match="does not include cells.spice"):
        deck(tmp_path, "ac", "ss_hot")


def test_cases():
    assert parse_case("ff_hot:lrlc:27") == Case("ff_hot", "lrlc", 27.0)
    assert [case.label for case in CASES] == ["hrhc 85 C", "hrhc 85 C", "lrlc 85 C"]
    for text in ("ff_hot:lrlc", "ff_hot:lrlc:warm", "::27"):
        with pytest.raises(InterconnectError, match="case"):
            parse_case(text)


def test_command_fails_without_signoffs_run(tmp_path, capsys):
    assert main([str(tmp_path / "absent"), str(tmp_path / "out"), "--limits", str(LIMITS)]) == 1
    assert "values.csv does not exist" in capsys.readouterr().err


def test_report_lists_every_miss():
    rows = {name: (spec, bench, figure) for name, spec, bench, figure in
            [("bandwidth", BANDWIDTH, "ac", "bw_ghz"), ("noise", NOISE, "noise", "irn_ua")]}
    table = [("bandwidth", HOT, 5.44, 5.46, 4.10, 4.08, "missed"), ("noise", HOT, 1.46, 1.47, 1.43, 1.42, "met"),
             ("bandwidth", COLD, 7.50, 7.52, 7.30, 7.28, "met"), ("noise", COLD, 2.45, 2.44, 2.52, 2.53, "missed")]
    extractions = {("typical", 27.0): Extraction("", 2818, 2163, 226, 1.6, 1.2)}
    text = report(rows, table, extractions, {("run",): 60.0}, 2)
    assert "missed: bandwidth at ss_hot (hrhc 85 C), noise at ss_cold (hrhc 85 C)" in text
    assert "worst bandwidth: 4.08 GHz at ss_hot (hrhc 85 C), missed" in text
    assert "worst noise: 2.53 uA at ss_cold (hrhc 85 C), missed" in text
    assert "extraction typical 27 C: 2818 resistors" in text


# the own flow at the typical variant against signoff's netlist

@pytest.mark.signoff_run
def test_typical_variant_reproduces_signoffs_figures(tmp_path):
    for path in (GDS, RUN / "spec" / "values.csv"):
        assert path.is_file(), f"{path} is missing; the layout and signoff's run come first"
    netlist = extract(GDS, tmp_path / "typical", "typical", 27).text
    bandwidth = signoff_figures(RUN, ["bandwidth"], ["ss_hot"])["bandwidth", "ss_hot"]
    power = signoff_figures(RUN, ["power"], ["tt"])["power", "tt"]
    with ThreadPoolExecutor(2) as pool:
        ac = pool.submit(run_deck, deck(RUN, "ac", "ss_hot"), netlist, tmp_path / "ac", "ac", ("bw_ghz",))
        dc = pool.submit(run_deck, deck(RUN, "dc", "tt"), netlist, tmp_path / "dc", "dc", ("power_mw",))
        own_bandwidth, own_power = ac.result()[0]["bw_ghz"], dc.result()[0]["power_mw"]
    assert own_bandwidth == pytest.approx(bandwidth, rel=0.02)
    assert own_power == pytest.approx(power, rel=0.02)
