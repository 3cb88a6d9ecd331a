"""Sizing trades on a hand-made extracted netlist and signoff folder, their limits and their failures."""

import math

import pytest

from horizon_rx.sizing import trade
from horizon_rx.sizing.trade import (CASES, HEADROOM_MV, POWER_MW, TRANSIMPEDANCE_DBOHM, TRANSIMPEDANCE_KEYS,
                                     Case, Fingers, Resize, Short, Square, TradeError, best, cs, deck, edited,
                                     jobs_of, misses, row_of, rs)

NETLIST = """* tia, extracted by Magic
.subckt tia in out pd vdd vss
X0 s3__a_1t4 vss__label1xt1 vss__label1xt2 rppd l=4.65u w=2u postsim=1
X1 vss__label1xt3 vss__label1xt4 vss__label1xt5 rppd l=4.65u w=2u postsim=1
X2 n1__a_2t1 in__label0xt3 vss__label1xt6 rppd l=1.1u w=1u postsim=1
X3 s3__a_1t12 vss__label1xt20 cap_cmim l=14.14u w=14.14u
X4 vss__label1xt7 nb__a_9t1 out__label3xt18 vss__label1xt8 sg13_lv_nmos w=1.5u l=0.5u
X5 out__label3xt19 nb__a_9t2 vss__label1xt9 vss__label1xt8 sg13_lv_nmos w=1.5u l=0.5u
Rw0 in in__label0xt2 0.0042
Rw1 in__label0xt2 in__label0xt3 55.0
Rw2 out out__label3xt18 3.0
.ends
"""

AC = """* run at ss, 1.2 V, 85 C, res wcs, cap wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 85
.param vdd=1.2
.include cells.spice
.control
print zt_dbohm
.endc
.param vdd=1.2
.end
"""

DC = AC.replace("print zt_dbohm", "op\nprint power_mw\nprint vout_mv")


def signoff_folder(root, skip=None):
    (root / "netlists").mkdir(parents=True)
    (root / "netlists" / "tia.spice").write_text(NETLIST)
    for case in CASES:
        if (case.bench, case.corner) == skip:
            continue
        folder = root / "spec" / case.bench / f"{case.corner}_{trade.PLACEMENT}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(AC if case.bench == "ac" else DC)
    return root


def good_row(**changes):
    row = {"case": "candidate", "bw_ss_hot": 6.2, "bw_ss_cold": 6.5, "bw_1v14": 6.3, "power": 5.4,
           "headroom": 90.0, **{key: 48.0 for key in TRANSIMPEDANCE_KEYS}}
    row.update(changes)
    return row


# edits

def test_resistor_and_capacitor_edits_touch_only_their_units():
    text = edited(NETLIST, (rs(5.2), cs(13.4)))
    assert text.count("rppd l=5.2u w=2u") == 2
    assert "rppd l=1.1u w=1u" in text
    assert "cap_cmim l=13.4u w=13.4u" in text
    assert len(text.splitlines()) == len(NETLIST.splitlines())


def test_fingers_added_and_left_out():
    sink = ("sg13_lv_nmos", "out", "nb", "vss")
    added = edited(NETLIST, (Fingers(*sink, 2),)).splitlines()
    assert [line.split()[0] for line in added if "nb__" in line] == ["X4", "X5", "XTRADE0", "XTRADE1"]
    fewer = edited(NETLIST, (Fingers(*sink, -1),))
    assert "X4 " in fewer and "X5 " not in fewer


def test_short_takes_only_wiring_inside_the_net():
    text = edited(NETLIST, (Short("in"),))
    assert "Rw1 in__label0xt2 in__label0xt3 1m" in text
    assert "Rw2 out out__label3xt18 3.0" in text


@pytest.mark.parametrize("edit, message", [
    (Resize(2.0, 4.2, 5.0), "no rppd unit of 2 um by 4.2 um"),
    (Square(20.0, 13.0), "no cap_cmim unit of 20 um square"),
    (Fingers("sg13_lv_nmos", "out", "nb", "vss", -2), "cannot lose 2"),
    (Fingers("sg13_lv_pmos", "out", "nb", "vss", 2), "no sg13_lv_pmos finger"),
    (Short("n2"), "no wiring resistor inside net n2"),
])
def test_edit_that_finds_nothing_fails(edit, message):
    with pytest.raises(TradeError, match=message):
        edited(NETLIST, (edit,))


def test_garbled_length_fails():
    with pytest.raises(TradeError, match="not a length"):
        edited(NETLIST.replace("l=4.65u w=2u", "l=4.65 w=2u", 1), (rs(5.2),))


# decks and the signoff folder

def test_jobs_of_a_signoff_folder(tmp_path):
    jobs = {case.name: text for case, _, text in jobs_of(signoff_folder(tmp_path / "run"), tmp_path / "runs",
                                                         "Rs 5.2 um", (rs(5.2),))}
    assert set(jobs) == {case.name for case in CASES}
    assert "res_bcs" in jobs["ss_bcs"] and ".temp 27" in jobs["ss_bcs"] and "res_wcs" not in jobs["ss_bcs"]
    assert jobs["headroom"].count(".param vdd=1.14") == 2
    assert "@n.xdut.x4.nsg13_lv_nmos[vds]" in jobs["headroom"]
    assert "tia_in_shorted.spice" in jobs["ff_hot_shorted"] and "tia_in_shorted.spice" not in jobs["ff_hot"]
    assert "Rw1 in__label0xt2 in__label0xt3 1m" in (tmp_path / "runs" / "Rs_5.2_um" / "tia_in_shorted.spice").read_text()


def test_unknown_candidate_or_missing_folder_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        trade.main([str(tmp_path), "--only", "Rs 9 um"])
    assert "no candidate is named 'Rs 9 um'" in capsys.readouterr().err
    assert trade.main([str(tmp_path / "none"), "--runs", str(tmp_path / "runs"), "--only", "as extracted"]) == 1
    assert "holds no netlists/tia.spice" in capsys.readouterr().err


def test_missing_netlist_or_deck_fails(tmp_path):
    with pytest.raises(TradeError, match="no netlists/tia.spice"):
        jobs_of(tmp_path, tmp_path / "runs", "as extracted", ())
    with pytest.raises(TradeError, match="no dc deck at ss_cold"):
        jobs_of(signoff_folder(tmp_path / "run", skip=("dc", "ss_cold")), tmp_path / "runs", "as extracted", ())


@pytest.mark.parametrize("text, case, message", [
    (AC.replace(".include cells.spice", ".include tia.spice"), Case("x", "ac", "ss_hot"), "does not include"),
    (AC.replace(".param vdd=1.2", ""), Case("x", "ac", "ss_cold", vdd=1.14), "sets no vdd"),
    (AC.replace("res_wcs", "res_typ"), Case("x", "ac", "ss_hot", swaps=trade.SS_BCS), "holds no 'res_wcs'"),
    (DC.replace("print vout_mv", "print vout"), Case("x", "dc", "ss_cold"), "prints no vout_mv"),
])
def test_garbled_deck_fails(text, case, message):
    with pytest.raises(TradeError, match=message):
        deck(text, "tia.spice", case, "X4")


# rows, limits and the best

def test_row_takes_the_worst_ripple_in_either_order():
    for ripples in ((40.0, 48.0, 45.0), (48.0, 40.0, 45.0)):
        figures = {"ss_hot": ripples[0], "ss_cold": ripples[1], "ff_hot": ripples[2]}
        results = [(case, {"bw_ghz": 6.0, "zt_dbohm": 48.0, "gd_ripple_ps": figures.get(case.name, 0.0),
                           "power_mw": 5.4, "headroom_mv": 90.0}) for case in CASES]
        assert row_of("x", results)["ripple"] == 48.0


def test_row_with_a_missing_run_fails():
    with pytest.raises(TradeError, match="no run of headroom"):
        row_of("x", [(case, {}) for case in CASES if case.name != "headroom"])


@pytest.mark.parametrize("key", TRANSIMPEDANCE_KEYS)
def test_transimpedance_just_past_the_limit(key):
    assert misses(good_row(**{key: TRANSIMPEDANCE_DBOHM + 0.01})) == []
    assert misses(good_row(**{key: TRANSIMPEDANCE_DBOHM - 0.01})) == [f"{key} 46.990 dBΩ"]


def test_power_and_headroom_just_past_their_limits():
    assert misses(good_row(power=POWER_MW - 0.001, headroom=HEADROOM_MV + 0.1)) == []
    assert misses(good_row(power=POWER_MW + 0.001)) == ["power 5.501 mW"]
    assert misses(good_row(headroom=HEADROOM_MV - 0.1)) == ["headroom 67.2 mV"]


@pytest.mark.parametrize("value", [math.nan, None])
def test_missing_or_garbled_figure_fails(value):
    with pytest.raises(TradeError, match="no figure for power"):
        misses(good_row(power=value))


def test_best_holds_the_limits_and_takes_the_slowest_case():
    faster = good_row(case="faster", bw_ss_hot=6.4, bw_1v14=6.35)
    slower = good_row(case="slower", bw_ss_hot=6.3)
    over = good_row(case="over", bw_ss_hot=7.0, bw_ss_cold=7.0, bw_1v14=7.0, power=5.6)
    assert best([faster, slower, over])["case"] == "faster"
    assert best([over, slower, faster])["case"] == "faster"
    # faster's slowest case is 6.35 GHz at 1.14 V, under a row that is 6.4 GHz everywhere
    even = good_row(case="even", bw_ss_hot=6.4, bw_ss_cold=6.4, bw_1v14=6.4)
    assert best([faster, even])["case"] == "even"
    assert best([even, faster])["case"] == "even"
    assert best([over]) is None
