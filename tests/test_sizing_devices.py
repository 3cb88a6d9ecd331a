"""Device sweeps for sizing: output parsing, refused inputs, and a hand check at tt."""

import subprocess

import numpy as np
import pytest

from horizon_rx.sizing import devices
from horizon_rx.sizing.devices import SimulationError, SizingError, read_output, simulate

NAMES = devices._vectors("nmos")


def test_garbled_output_fails(cases):
    with pytest.raises(SimulationError, match="not a number"):
        read_output(cases / "sizing_garbled.txt", NAMES, 2)


def test_missing_vector_fails(cases):
    with pytest.raises(SimulationError, match=r"lacks @n.xm1.nsg13_lv_nmos\[cgg\]"):
        read_output(cases / "sizing_missing_vector.txt", NAMES, 2)


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="wrote no sweep.txt"):
        read_output(tmp_path / "sweep.txt", NAMES, 2)


def test_short_output_fails(cases):
    names = [name for name in NAMES if not name.endswith("[cgg]")]
    with pytest.raises(SimulationError, match="expected 101 rows"):
        read_output(cases / "sizing_missing_vector.txt", names, 101)


def test_simulator_exit_code_fails(monkeypatch):
    def failed(command, **options):
        return subprocess.CompletedProcess(command, 1, stdout="", stderr="fatal error")
    monkeypatch.setattr(devices.subprocess, "run", failed)
    with pytest.raises(SimulationError, match="exit code 1"):
        simulate("nmos", "tt")


@pytest.mark.parametrize("kit, device, corner, message", [
    ("nokit", "nmos", "tt", "unknown kit 'nokit'"),
    ("ihp-sg13g2", "nmos", "tf", "unknown corner 'tf'"),
    ("ihp-sg13g2", "npn", "tt", "unknown device type 'npn'"),
])
def test_bad_inputs_are_refused(kit, device, corner, message):
    with pytest.raises(SizingError, match=message):
        simulate(device, corner, kit=kit)


@pytest.fixture(scope="module")
def nmos_tt():
    return simulate("nmos", "tt")


def _at(sweep, vgs):
    index = int(np.argmin(np.abs(sweep.vgs - vgs)))
    assert sweep.vgs[index] == pytest.approx(vgs, abs=1e-6)
    return index


def test_gm_over_id_in_moderate_inversion(nmos_tt):
    # about 0.1 V over threshold, and saturated at VDS 0.6 V
    assert 5 < nmos_tt.gm_id[_at(nmos_tt, 0.5)] < 25


def test_gm_is_the_slope_of_the_drain_current(nmos_tt):
    # central difference of the terminal current, not the model's ids
    index = _at(nmos_tt, 0.6)
    slope = (nmos_tt.drain_current[index + 1] - nmos_tt.drain_current[index - 1]) / (
        nmos_tt.vgs[index + 1] - nmos_tt.vgs[index - 1])
    assert slope == pytest.approx(nmos_tt.gm[index], rel=0.05)


def test_ft_is_the_model_unity_gain_frequency(nmos_tt):
    # the model's fug counts the overlap capacitances too
    assert nmos_tt.ft == pytest.approx(nmos_tt.fug, rel=0.01)


def test_current_density_out_of_range_fails(nmos_tt):
    with pytest.raises(SizingError, match="not 5000 uA/um"):
        nmos_tt.at_current_density(5000)
