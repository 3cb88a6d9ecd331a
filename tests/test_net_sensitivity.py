from pathlib import Path

import pytest

from horizon_rx.measure import net_sensitivity
from horizon_rx.measure.net_sensitivity import (SensitivityError, at_allowances, per_femtofarad, per_ohm, scaled,
                                                split, variants, wiring_capacitance)

CASES = Path(__file__).parent / "cases"
TINY = (CASES / "signal_nets_tiny.spice").read_text()


def test_a_nets_capacitors_and_its_own_resistors_are_scaled():
    text, count = scaled(TINY, {"out"}, capacitors=2.0, resistors=0.5)
    assert count == 4
    assert "Cw9 out vss 1.2e-14" in text and "Cw10 out nb 3e-15" in text
    assert "Rw50 out__m4 out 1.75" in text and "Rw51 out__m4 out__sink 0.5" in text
    assert "Cw1 in__a vss 2f" in text and "Rw1 in in__a 1\n" in text


def test_every_resistor_inside_a_net_is_shorted_and_a_tie_between_nets_is_kept():
    text, count = scaled(TINY, None, resistors=1e-3)
    assert count == TINY.count("\nRw")
    assert "Rw19 n1__d n1__rf 0.0015" in text
    tied, _ = scaled(TINY.replace(".ends tia", "rfloat0 pb 0 1e15\n.ends tia"), None, resistors=1e-3)
    assert "rfloat0 pb 0 1e15" in tied


def test_wiring_capacitance_leaves_out_a_capacitor_inside_the_net():
    assert wiring_capacitance(TINY, "n1") == pytest.approx(3.25)
    assert wiring_capacitance(TINY, "out") == pytest.approx(7.5)


def test_allowances_are_met_with_a_capacitor_shared_by_two_nets():
    """in and g2 share 1 fF; in has 2 fF more and g2 4.5 fF more."""
    text = at_allowances(TINY, {"in": 1.5, "g2": 3.0})
    assert wiring_capacitance(text, "in") == pytest.approx(1.5, rel=1e-4)
    assert wiring_capacitance(text, "g2") == pytest.approx(3.0, rel=1e-4)
    assert wiring_capacitance(text, "out") == pytest.approx(7.5)


def test_split_keeps_the_same_fraction_of_each_nets_cost_in_either_order():
    """0.4 GHz against costs of 0.01 x 40 and 0.03 x 20 GHz, 1.0 GHz in all: each net keeps
    0.4 of its capacitance, 16 fF and 8 fF, and of its cost, 0.16 GHz and 0.24 GHz."""
    capacitances = {"a": 40.0, "b": 20.0}
    for sensitivities in ({"a": 0.01, "b": 0.03}, {"b": 0.03, "a": 0.01}):
        found = split(sensitivities, capacitances, 0.4)
        assert found["a"] == pytest.approx((0.16, 16.0))
        assert found["b"] == pytest.approx((0.24, 8.0))


def test_split_without_a_positive_sensitivity_or_budget_fails():
    with pytest.raises(SensitivityError, match="no positive sensitivity on b"):
        split({"a": 0.01, "b": 0.0}, {"a": 1.0, "b": 1.0}, 0.4)
    with pytest.raises(SensitivityError, match="leaves nothing"):
        split({"a": 0.01}, {"a": 1.0}, 0.0)
    with pytest.raises(SensitivityError, match="no wiring capacitance on a"):
        split({"a": 0.01}, {}, 0.4)


def test_slopes_against_hand_calculation():
    """6.2 GHz at 16 fF and 6.0 GHz at 24 fF of a 20 fF net: 0.025 GHz/fF; a 40 ohm path
    shorted gains 0.4 GHz, 0.01 GHz/ohm, and doubled loses 0.36 GHz, 0.009 GHz/ohm."""
    assert per_femtofarad(6.2, 6.0, 20.0, 0.2) == pytest.approx(0.025)
    assert per_ohm(6.1, 6.5, 40.0, 0.0) == pytest.approx(0.01)
    assert per_ohm(6.1, 5.74, 40.0, 2.0) == pytest.approx(0.009)
    with pytest.raises(SensitivityError):
        per_femtofarad(6.2, 6.0, 0.0)


def test_garbled_value_fails():
    with pytest.raises(SensitivityError, match="line 50: '2.0.5f' is not a SPICE number"):
        scaled((CASES / "signal_nets_garbled.spice").read_text(), {"in"}, capacitors=2.0)


def test_net_without_capacitors_fails():
    with pytest.raises(SensitivityError, match="no capacitor on pd"):
        variants(TINY, ["pd"], [])


def test_missing_run_folder_fails(tmp_path, capsys):
    assert net_sensitivity.main([str(tmp_path), str(tmp_path / "out")]) == 2
    assert "has no run.sp" in capsys.readouterr().err
