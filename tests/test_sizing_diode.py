"""The boosted bias diode's voltage against its settled value, at every corner, on the generated netlist."""

import pytest

from horizon_rx.sizing import study
from horizon_rx.sizing.simulate import CORNERS
from horizon_rx.sizing.tia import SIZING


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    _, rows = study.study("diode", tmp_path_factory.mktemp("diode"), SIZING)
    return {row["case"]: row for row in rows}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_boosted_diode_holds_its_settled_voltage(rows, corner):
    assert abs(rows[corner]["difference"]) < study.DIODE_MV


def test_boosting_the_sink_alone_would_move_the_diode(rows):
    # the switched diode width is what keeps the voltage; without it the error is hundreds of mV
    assert all(abs(rows[corner]["sink_difference"]) > 100 for corner in CORNERS)
