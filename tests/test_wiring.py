import math
from pathlib import Path

import pytest

from horizon_rx.measure import wiring
from horizon_rx.measure.wiring import EVERY, UNCHANGED, WiringError, shares, variants, without

CASES = Path(__file__).parent / "cases"

NETLIST = """* three wiring capacitors
.subckt tia in out vss
X1 n1 in vss vss sg13_lv_nmos w=1u l=0.13u
C1 n1 vss 2f
c2 IN n1 1f
C3 out vss 3f
.ends tia
"""


def test_capacitors_on_a_net_are_left_out_in_any_case():
    text, dropped = without(NETLIST, {"in"})
    assert dropped == 1 and "c2" not in text and "C1" in text and "X1" in text


def test_every_capacitor_is_left_out():
    text, dropped = without(NETLIST, None)
    assert dropped == 3 and "X1" in text and "C3" not in text


def test_garbled_capacitor_fails():
    with pytest.raises(WiringError, match="fewer than four"):
        without(NETLIST.replace("C3 out vss 3f", "C3 out vss"), {"out"})


def test_netlist_without_subcircuit_fails():
    with pytest.raises(WiringError, match="no subcircuit"):
        without("C1 a b 1f\n", {"a"})


def test_net_without_capacitors_fails():
    with pytest.raises(WiringError, match="no capacitor on n2"):
        variants(NETLIST, ["n2"])


def test_shares_of_the_gain():
    table = shares({UNCHANGED: 6.0, EVERY: 7.0, "out": 6.25, "in": 6.5})
    assert table["in"] == pytest.approx((6.5, 0.5, 0.5))
    assert table["out"] == pytest.approx((6.25, 0.25, 0.25))


def test_no_gain_fails():
    with pytest.raises(WiringError, match="no share"):
        shares({UNCHANGED: 6.0, EVERY: 6.0})
    with pytest.raises(WiringError, match="unchanged"):
        shares({EVERY: 7.0})


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(WiringError, match="has no run.sp"):
        wiring.measure(tmp_path, tmp_path / "out", ["out"])


def test_one_pole_against_hand_calculation(tmp_path):
    """1 kohm with 200 fF gives 0.796 GHz; without the 100 fF of wiring, 1.59 GHz."""
    table = wiring.measure(CASES / "wiring_rc", tmp_path, ["out"], workers=1)
    assert table[UNCHANGED][0] == pytest.approx(1 / (2 * math.pi * 1e3 * 200e-15) / 1e9, rel=0.01)
    assert table[EVERY][0] == pytest.approx(1 / (2 * math.pi * 1e3 * 100e-15) / 1e9, rel=0.01)
    assert table["out"][2] == pytest.approx(1.0, abs=0.01)
