import json
import math
from pathlib import Path

import numpy as np
import pytest

from horizon_rx.measure.wake import read_wrdata, wake_ns
from horizon_rx.sizing.simulate import header, run
from horizon_rx.views import veriloga
from horizon_rx.views.veriloga import (ModelError, all_pass_hz, bandwidth, fit_magnitude, group_delay,
                                       model_response, read_figures, read_response, second_order)

ROOT = Path(__file__).parent.parent
FIT = json.loads((ROOT / "veriloga" / "tia_fit.json").read_text())

# the model, wrapped in the front-end's own subcircuit so the benches' lines serve unchanged
WRAPPER = """.model tia_model tia
.subckt tia in out pd vdd vss
Nmodel in out pd vdd vss tia_model
.ends tia
"""
ELEMENTS = """Vdd vdd 0 1.2
Cpd in 0 100f
Cload out 0 50f
Xdut in out pd vdd 0 tia
"""


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return veriloga.compile_model(ROOT / "veriloga" / "tia.va", tmp_path_factory.mktemp("osdi"))


def simulate(model, folder, elements, control, expect=()):
    deck = (f"* model of tia\n{header('tt')}{WRAPPER}{ELEMENTS}{elements}\n.control\npre_osdi {model}\n"
            f"{control}\n.endc\n.end\n")
    return run(deck, folder, expect)


# the model against the extracted netlist at tt

def test_transimpedance_bandwidth_and_delay(model, tmp_path):
    control = ("ac dec 400 10meg 100g\nlet mag = vdb(out)\nlet ph = cph(v(out))\n"
               "set wr_singlescale\noption numdgt=10\nwrdata response.txt mag ph")
    simulate(model, tmp_path, "Vpd pd 0 0\nIin 0 in dc 0 ac 1", control)
    frequency, magnitude, phase = read_response(tmp_path / "response.txt")
    targets = FIT["targets"]
    assert np.interp(np.log(1e8), np.log(frequency), magnitude) == pytest.approx(targets["zt_dbohm"], abs=0.5)
    assert bandwidth(frequency, magnitude) / 1e9 == pytest.approx(targets["bw_ghz"], rel=0.10)
    delay = np.interp(1e9, frequency, group_delay(frequency, phase)) * 1e12
    assert delay == pytest.approx(targets["delay_ps"], rel=0.10)


@pytest.mark.parametrize("pd, name, scale", [("0", "idd_on_ma", 1e3), ("1.2", "idd_off_ua", 1e6)])
def test_supply_current(model, tmp_path, pd, name, scale):
    figures = simulate(model, tmp_path, f"Vpd pd 0 {pd}\nIin 0 in 0", "op\nlet idd = -i(vdd)\nprint idd", ("idd",))
    assert figures["idd"] * scale == pytest.approx(FIT["targets"][name], rel=0.05)


def test_wake_up(model, tmp_path):
    elements = "Vpd pd 0 pwl(0 1.2 50n 1.2 50.1n 0)\nIin 0 in 0"
    control = "tran 100p 300n 0 100p\noption numdgt=10\nwrdata wake.txt v(out) v(pd)"
    simulate(model, tmp_path, elements, control)
    time, out, pd = read_wrdata(tmp_path / "wake.txt")
    figure = wake_ns(time, out, pd, FIT["vout_on"])
    assert figure == pytest.approx(FIT["targets"]["wake_ns"], rel=0.20)


# the fit

@pytest.mark.parametrize("f0, q", [(9e9, 0.7), (6e9, 1.1)])
def test_a_known_second_order_response_is_fitted_back(f0, q):
    frequency = np.logspace(7, 11, 800)
    magnitude = 48 + 20 * np.log10(np.abs(second_order(frequency, f0, q)))
    found = fit_magnitude(frequency, magnitude)
    assert found[0] == pytest.approx(f0, rel=0.01)
    assert found[1] == pytest.approx(q, rel=0.01)


def test_the_all_pass_adds_the_missing_delay():
    f0, q = 9e9, 0.7
    own = group_delay([0.999e9, 1e9, 1.001e9], np.angle(second_order(np.array([0.999e9, 1e9, 1.001e9]), f0, q)))[1]
    fa = all_pass_hz(f0, q, own + 15e-12)
    frequency = np.array([0.999e9, 1e9, 1.001e9])
    total = group_delay(frequency, np.angle(model_response(frequency, f0, q, fa)))[1]
    assert total == pytest.approx(own + 15e-12, rel=0.001)
    assert all_pass_hz(f0, q, own * 0.5) == 0.0


def test_a_response_without_a_3_db_point_fails():
    frequency = np.logspace(7, 11, 400)
    with pytest.raises(ModelError, match="no -3 dB point"):
        fit_magnitude(frequency, np.full(frequency.size, 48.0))


def test_missing_and_garbled_responses_fail(tmp_path):
    with pytest.raises(ModelError, match="does not exist"):
        read_response(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("1e7 48.0 0.0\n2e7 48.0 zero\n")
    with pytest.raises(ModelError, match="garbled"):
        read_response(path)
    path.write_text("1e7 48.0\n")
    with pytest.raises(ModelError, match="not 3"):
        read_response(path)


def test_figures_need_every_row_with_its_unit(tmp_path):
    path = tmp_path / "values.csv"
    rows = {"transimpedance": "dBohm", "bandwidth": "GHz", "noise": "uA", "power": "mW", "wakeup": "ns",
            "pd_current": "uA"}
    text = "row,where,value,unit,netlist\n" + "".join(f"{row},tt cload=50f,1.0,{unit},layout\n" for row, unit in rows.items())
    path.write_text(text)
    assert read_figures(path)["power"] == 1.0
    path.write_text(text.replace("power,tt cload=50f,1.0,mW", "power,tt cload=50f,1.0,W"))
    with pytest.raises(ModelError, match="not mW"):
        read_figures(path)
    path.write_text(text.replace("wakeup,tt cload=50f,1.0,ns,layout\n", ""))
    with pytest.raises(ModelError, match="no figure of wakeup"):
        read_figures(path)
    with pytest.raises(ModelError, match="does not exist"):
        read_figures(tmp_path / "absent.csv")


def test_missing_compiler_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(veriloga.shutil, "which", lambda name: None)
    with pytest.raises(ModelError, match="openvaf is not on PATH"):
        veriloga.compile_model(ROOT / "veriloga" / "tia.va", tmp_path)
