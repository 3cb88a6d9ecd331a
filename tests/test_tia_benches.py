"""The front-end's specification decks on ideal stand-ins whose figures are known in closed form."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from horizon_rx.measure import eye
from horizon_rx.measure.wake import read_wrdata
from horizon_rx.measure.wake_runs import run_figures

BENCHES = Path(__file__).parent.parent / "benches"
BOLTZMANN = 1.380649e-23
# ngspice's default temperature, 27 C
KELVIN = 300.15
VDD = 1.2
R_IN = 250
C_PD = 100e-15
C_LOAD = 50e-15
G_OUT = 10e-3

# The second pole is built from controlled sources, which have no noise, so
# Rin is the only noise source and its current is the input-referred noise.
TWO_POLE = """.subckt tia in out pd vdd vss
Rin in vss 250
Ebuffer x vss in vss 1
Gdrive vss out x vss 10m
Gload out vss out vss 10m
.ends tia"""

# in is held at 0 V, so the photodiode capacitance sees no voltage and the
# transimpedance stays at 250 ohm at every frequency
FLAT = """.subckt tia in out pd vdd vss
Vsense in vss 0
Hout out vss Vsense 250
.ends tia"""

# 1 mA through Rload while pd is low, 2 uA through Rleak always
LOADS = """.subckt tia in out pd vdd vss
Rload vdd x 1.2k
Soff x vss vss pd lowon
Rleak vdd vss 600k
Elevel out vss vdd vss 0.25
.model lowon sw vt=-0.6 vh=0 ron=1m roff=1e15
.ends tia"""

# out is 0.6 V powered up and 0 V powered down, through 4 kohm into 1 pF and
# the load. Rin keeps in from floating, which KLU takes for a singular matrix.
SLOW_RC = """.subckt tia in out pd vdd vss
Rin in vss 1meg
Eidle x vss vdd pd 0.5
Rout x out 4k
Cout out vss 1p
.ends tia"""


def simulate(folder, deck, standin):
    """Run a bench deck on a stand-in at 1.2 V and 27 C. Returns its printed figures, its failed measures and its log."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    title, *body = (BENCHES / deck).read_text().splitlines()
    params = f".param vdd={VDD} cpd={C_PD} cload={C_LOAD}"
    (folder / "run.sp").write_text("\n".join([title, params, standin, *body]) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=environment)
    text = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", text)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    failed = set(re.findall(r"(?m)^\s*meas\s+\w+\s+(\w+)\s.*failed!", text))
    return figures, failed, text


# hand values of the two-pole stand-in

def transimpedance(frequency):
    s = 2j * math.pi * frequency
    return R_IN / ((1 + s * R_IN * C_PD) * (1 + s * C_LOAD / G_OUT))


def group_delay(frequency):
    omega = 2 * math.pi * frequency
    return sum(tau / (1 + (omega * tau) ** 2) for tau in (R_IN * C_PD, C_LOAD / G_OUT))


def decibel(frequency):
    return 20 * math.log10(abs(transimpedance(frequency)))


def bandwidth():
    low, high = 1e8, 1e12
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if decibel(middle) > decibel(1e8) - 3 else (low, middle)
    return low


def test_hand_values_of_the_two_pole():
    # 25 ps and 5 ps poles, 6.4 GHz and 32 GHz
    assert decibel(1e8) == pytest.approx(20 * math.log10(250), abs=0.01)
    assert 5.5e9 < bandwidth() < 6.4e9
    assert group_delay(1e8) == pytest.approx(30e-12, rel=1e-3)


def test_ac_deck_against_the_two_pole(tmp_path):
    figures, failed, text = simulate(tmp_path, "tia_ac.sp", TWO_POLE)
    assert not failed, text[-2000:]
    assert figures["zt_dbohm"] == pytest.approx(decibel(1e8), abs=0.02)
    assert figures["bw_ghz"] == pytest.approx(bandwidth() / 1e9, rel=0.005)
    ripple = group_delay(1e8) - group_delay(bandwidth())
    assert figures["gd_ripple_ps"] == pytest.approx(1e12 * ripple, rel=0.002)


def test_noise_deck_against_the_input_resistor(tmp_path):
    figures, failed, text = simulate(tmp_path, "tia_noise.sp", TWO_POLE)
    assert not failed, text[-2000:]
    hand = math.sqrt(4 * BOLTZMANN * KELVIN / R_IN * (bandwidth() - 1e6))
    assert figures["irn_ua"] == pytest.approx(1e6 * hand, rel=0.02)


@pytest.mark.parametrize("deck, lost", [("tia_ac.sp", ["bw_ghz", "gd_ripple_ps"]), ("tia_noise.sp", ["irn_ua"])])
def test_decks_without_a_crossing_give_no_figure(tmp_path, deck, lost):
    figures, failed, text = simulate(tmp_path, deck, FLAT)
    assert figures["zt_dbohm"] == pytest.approx(20 * math.log10(250), abs=0.01)
    assert "bw_hz" in failed
    assert not set(lost) & set(figures)


def test_dc_deck_against_resistor_loads(tmp_path):
    figures, failed, text = simulate(tmp_path, "tia_dc.sp", LOADS)
    assert not failed, text[-2000:]
    assert figures["power_mw"] == pytest.approx(1e3 * VDD * (VDD / 1.2e3 + VDD / 600e3), rel=0.01)
    assert figures["vout_mv"] == pytest.approx(1e3 * 0.25 * VDD, rel=0.01)
    assert figures["ipd_ua"] == pytest.approx(1e6 * VDD / 600e3, rel=0.01)


# pulse runs of each wake deck: pd's rise and the end of the run, in s
WAKE_PULSES = {"tia_wake.sp": (2e-9, {"pulse2": 64e-9, "pulse5": 67e-9, "pulse10": 72e-9, "pulse20": 82e-9}),
               "tia_wake_long.sp": (50e-9, dict.fromkeys(("pulse2", "pulse5", "pulse10", "pulse20"), 300e-9))}


@pytest.mark.parametrize("deck, form", [("tia_wake.sp", "short"), ("tia_wake_long.sp", "long")])
def test_wake_deck_and_post_script_against_an_rc(tmp_path, deck, form):
    # From 0 V, or from wherever a pulse of width w left it, the output comes
    # back to 0.6 V with tau = 4 kohm * 1.05 pF. The 100 ps edges move each
    # figure by well under 1 ps, and 10 ps of pulse width move the 2 ns run's
    # figure by 70 ps.
    _, failed, text = simulate(tmp_path, deck, SLOW_RC)
    assert not failed, text[-2000:]
    tau = 4e3 * (1e-12 + C_LOAD)
    rise, ends = WAKE_PULSES[deck]
    # each run starts from its operating point and ends where the deck says
    for run, start in (("off", 0.0), ("pulse2", 0.6), ("pulse5", 0.6), ("pulse10", 0.6), ("pulse20", 0.6)):
        time, out, pd = read_wrdata(tmp_path / f"wake_{run}.txt")
        assert out[0] == pytest.approx(start, abs=1e-3), run
        assert time[-1] == pytest.approx(ends.get(run, 300e-9), abs=1e-12), run
        if run != "off":
            assert pd[time < rise].max() == 0 and pd[time > rise + 0.2e-9].max() == pytest.approx(VDD), run
    runs = run_figures(tmp_path, form)
    assert runs["off"] == pytest.approx(1e9 * tau * math.log(100), abs=0.01)
    for run, width in (("pulse2", 2e-9), ("pulse5", 5e-9), ("pulse10", 10e-9), ("pulse20", 20e-9)):
        left = 1 - math.exp(-width / tau)
        assert runs[run] == pytest.approx(1e9 * tau * math.log(100 * left), abs=0.01), run


def test_wake_release_deck_and_post_script_against_an_rc(tmp_path):
    # powered down at the start, the output is at 0 V and comes back to 0.6 V
    # with tau = 4 kohm * 1.05 pF after pd falls at 5 ns; the run ends 65 ns later
    _, failed, text = simulate(tmp_path, "tia_wake_release.sp", SLOW_RC)
    assert not failed, text[-2000:]
    time, out, pd = read_wrdata(tmp_path / "wake_release.txt")
    assert out[0] == pytest.approx(0.0, abs=1e-3)
    assert time[-1] == pytest.approx(70e-9, abs=1e-12)
    assert pd[time < 5e-9].min() == pytest.approx(VDD) and pd[time > 5.1e-9].max() == pytest.approx(0, abs=1e-9)
    tau = 4e3 * (1e-12 + C_LOAD)
    assert run_figures(tmp_path, "release")["release"] == pytest.approx(1e9 * tau * math.log(100), abs=0.01)


def test_wake_ramp_deck_and_post_script_against_an_rc(tmp_path):
    # the output follows vdd / 2 through the RC, so after a ramp of k for 10 ns
    # it is k tau (exp(10 ns / tau) - 1) exp(-(t - 50 ns) / tau) below 0.6 V,
    # timed from the middle of the ramp at 55 ns
    _, failed, text = simulate(tmp_path, "tia_wake_ramp.sp", SLOW_RC)
    assert not failed, text[-2000:]
    tau, slope, ramp = 4e3 * (1e-12 + C_LOAD), 0.06e9, 10e-9
    error = slope * tau * (math.exp(ramp / tau) - 1)
    hand = tau * math.log(error / (0.01 * 0.6)) - ramp / 2
    assert run_figures(tmp_path, "ramp")["ramp"] == pytest.approx(1e9 * hand, abs=0.01)


def test_eye_deck_and_post_script_against_a_flat_transimpedance(tmp_path):
    # out is 250 ohm times the input current with no bandwidth limit, so the
    # noiseless eye is open over the whole bit between edges, and the noise
    # at the output is the input noise times 250 ohm
    _, _, text = simulate(tmp_path, "tia_eye.sp", FLAT)
    clean, noisy = eye.read_wrdata(tmp_path / eye.CLEAN), eye.read_wrdata(tmp_path / eye.NOISY)
    figures = eye.measure(clean, noisy)
    assert figures["swing_mv"] == pytest.approx(25, rel=1e-4), text[-2000:]
    assert figures["clean_pct"] == pytest.approx(100, abs=0.01)
    # the noise is a fresh trnoise draw on every run, so only its range is checked
    assert 0 <= figures["height_pct"] <= 100
