"""Wake-up measurement and the bench's post script against hand-worked waveforms, and their failures."""

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from horizon_rx.measure.wake import MeasureError, main, read_wrdata, wake_ns
from horizon_rx.measure.wake_runs import main as runs_main

STEP = 1e-12
FALL = 50e-9
EDGE = 100e-12
FINAL = 0.6


def pd_wave(time):
    return np.clip(1.2 * (1 - (time - FALL) / EDGE), 0, 1.2)


def grid():
    return np.arange(0, 300e-9 + STEP / 2, STEP * 10)


MIDDLE = FALL + EDGE / 2


def test_monotonic_decay_never_crosses_the_lower_edge():
    # from vdd down to 0.6 V with 3 ns: 1 % of 0.6 V is reached after 3 ns * ln(100)
    time = grid()
    out = np.where(time < MIDDLE, 1.2, FINAL + 0.6 * np.exp(-(time - MIDDLE) / 3e-9))
    assert wake_ns(time, out, pd_wave(time), out[-1]) == pytest.approx(3 * math.log(100), abs=0.01)


def test_overshoot_is_timed_by_its_last_excursion():
    # falls 2 % below the final value by 5 ns, back to it linearly by 10 ns:
    # the distance drops to 1 % half way back, at 7.5 ns
    time = grid()
    since = time - MIDDLE
    out = np.interp(since, [-1, 0, 5e-9, 10e-9, 1], [1.2, 1.2, FINAL * 0.98, FINAL, FINAL])
    assert wake_ns(time, out, pd_wave(time), FINAL) == pytest.approx(7.5, abs=0.01)


@pytest.mark.parametrize("offset, waits", [(0.0101, True), (0.0099, False)])
def test_band_edge(offset, waits):
    # a plateau just outside the band holds the figure to its end at 15 ns
    time = grid()
    since = time - MIDDLE
    out = np.where(since < 1e-9, 1.2, np.where(since < 15e-9, FINAL * (1 + offset), FINAL))
    figure = wake_ns(time, out, pd_wave(time), FINAL)
    assert figure == pytest.approx(15.0 if waits else 1.0, abs=0.02)


@pytest.mark.parametrize("miss_mv, settled", [(0.99, True), (1.01, False)])
def test_settled_value_must_meet_the_operating_point(miss_mv, settled):
    time = grid()
    out = np.where(time < MIDDLE, 1.2, FINAL + 0.6 * np.exp(-(time - MIDDLE) / 3e-9))
    operating_point = out[-1] + miss_mv / 1000
    # unsettled, the figure is the whole run after pd fell
    figure = wake_ns(time, out, pd_wave(time), operating_point)
    if settled:
        assert figure == pytest.approx(3 * math.log(100), abs=0.01)
    else:
        assert figure == pytest.approx(1e9 * (time[-1] - MIDDLE), abs=0.01)


def test_unsettled_output_reads_the_whole_run():
    # still 50 ns into a 60 ns tail at the end of the run
    time = grid()
    out = np.where(time < MIDDLE, 1.2, FINAL + 0.6 * np.exp(-(time - MIDDLE) / 60e-9))
    assert wake_ns(time, out, pd_wave(time), FINAL) == pytest.approx(1e9 * (time[-1] - MIDDLE), abs=0.01)


def test_no_pd_edge_fails():
    time = grid()
    with pytest.raises(MeasureError, match="pd never changes"):
        wake_ns(time, np.full(time.size, FINAL), np.zeros(time.size), FINAL)
    rising = 1.2 - pd_wave(time)
    with pytest.raises(MeasureError, match="no falling edge"):
        wake_ns(time, np.full(time.size, FINAL), rising, FINAL)


def test_output_that_never_moved_fails():
    time = grid()
    with pytest.raises(MeasureError, match="never left the band"):
        wake_ns(time, np.full(time.size, FINAL), pd_wave(time), FINAL)


def test_missing_or_garbled_output_fails(tmp_path):
    time = grid()
    with pytest.raises(MeasureError, match="empty"):
        wake_ns([], [], [], FINAL)
    out = np.full(time.size, FINAL)
    out[5] = math.nan
    with pytest.raises(MeasureError, match="not a number"):
        wake_ns(time, out, pd_wave(time), FINAL)
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
    (tmp_path / "three.txt").write_text("0 1 0\n1 1 1\n")
    with pytest.raises(MeasureError, match="3 columns"):
        read_wrdata(tmp_path / "three.txt")
    (tmp_path / "garbled.txt").write_text("0 1 0 1\nsimulation aborted\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "garbled.txt")


def test_command_prints_the_figure_and_fails_loudly(tmp_path, capsys):
    time = grid()
    out = np.where(time < MIDDLE, 1.2, FINAL + 0.6 * np.exp(-(time - MIDDLE) / 3e-9))
    np.savetxt(tmp_path / "wake.txt", np.column_stack([time, out, time, pd_wave(time)]))
    assert main([str(tmp_path / "wake.txt"), repr(float(out[-1]))]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("wake_ns = ")
    assert float(printed.split("=")[1]) == pytest.approx(3 * math.log(100), abs=0.01)
    assert main([str(tmp_path / "absent.txt"), "0.6"]) == 1
    assert "wake measurement failed" in capsys.readouterr().err


# runs that start powered up and raise pd for a while

RISE = 50e-9


def pulse_wave(time, width):
    """pd raised at 50 ns for width at half swing, with 100 ps edges."""
    rise = np.clip(1.2 * (time - RISE) / EDGE, 0, 1.2)
    fall = np.clip(1.2 * (time - RISE - width) / EDGE, 0, 1.2)
    return rise - fall


@pytest.mark.parametrize("back_ns, figure", [(59.95, 0.0), (60.15, 0.1)])
def test_pulse_run_reads_zero_only_if_back_in_band_before_pd_falls(back_ns, figure):
    # pd is half way down at 60.05 ns, and the output 5 % high from 51 ns until back_ns
    time = grid()
    out = np.where((time >= 51e-9) & (time < back_ns * 1e-9), FINAL * 1.05, FINAL)
    assert wake_ns(time, out, pulse_wave(time, 10e-9), FINAL) == pytest.approx(figure, abs=0.01)


@pytest.mark.parametrize("offset, left", [(0.0101, True), (0.0099, False)])
def test_pulse_run_must_leave_the_band_while_pd_is_high(offset, left):
    time = grid()
    out = np.where((time >= 51e-9) & (time < 55e-9), FINAL * (1 + offset), FINAL)
    if left:
        assert wake_ns(time, out, pulse_wave(time, 10e-9), FINAL) == 0.0
    else:
        with pytest.raises(MeasureError, match="never left the band"):
            wake_ns(time, out, pulse_wave(time, 10e-9), FINAL)


def test_pulse_run_that_never_left_the_band_fails():
    time = grid()
    with pytest.raises(MeasureError, match="never left the band"):
        wake_ns(time, np.full(time.size, FINAL), pulse_wave(time, 10e-9), FINAL)


def test_excursion_before_pd_rises_is_no_power_down():
    # out of the band from 10 ns to 20 ns, while pd is still low
    time = grid()
    out = np.where((time >= 10e-9) & (time < 20e-9), FINAL * 1.05, FINAL)
    with pytest.raises(MeasureError, match="never left the band"):
        wake_ns(time, out, pulse_wave(time, 10e-9), FINAL)


# the bench's post script over its five runs

WIDTHS = {"pulse2": 2e-9, "pulse5": 5e-9, "pulse10": 10e-9, "pulse20": 20e-9}
TAUS = {"off": 3e-9, "pulse2": 2e-9, "pulse5": 4e-9, "pulse10": 1e-9, "pulse20": 3.5e-9}


RAMP_START, RAMP_END = 50e-9, 60e-9


def ramp_wave(time):
    """The supply's distance from its final 1.2 V while it ramps up from 50 ns to 60 ns."""
    return np.interp(time, [RAMP_START, RAMP_END], [1.2, 0.0])


def run_wave(run, tau):
    """Time, out and pd of one run, out 0.6 V above FINAL while pd is high and back to it with tau."""
    time = np.arange(0, 300e-9 + 1e-12, 20e-12)
    if run == "ramp":
        pd, fall = ramp_wave(time), (RAMP_START + RAMP_END) / 2
    elif run == "off":
        pd, fall = pd_wave(time), MIDDLE
    else:
        pd, fall = pulse_wave(time, WIDTHS[run]), RISE + EDGE / 2 + WIDTHS[run]
    high = np.where(pd > 0.6, FINAL + 0.6, FINAL)
    out = np.where(time < fall, high, FINAL + 0.6 * np.exp(-(time - fall) / tau))
    return time, out, pd


def write_runs(folder, taus=TAUS, operating_point=FINAL, ramp_tau=2.5e-9):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wake_op.txt").write_text(f"vout_op = {operating_point:.6e}\n")
    for run, tau in (taus | {"ramp": ramp_tau}).items():
        time, out, pd = run_wave(run, tau)
        np.savetxt(folder / f"wake_{run}.txt", np.column_stack([time, out, time, pd]), fmt="%.10e")
    return folder


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_post_prints_every_run_and_the_worst(tmp_path, capsys):
    assert runs_main([str(write_runs(tmp_path))]) == 0
    figures = printed(capsys.readouterr().out)
    for run, tau in TAUS.items():
        assert figures[f"wake_{run}_ns"] == pytest.approx(1e9 * tau * math.log(100), abs=0.01)
    assert figures["wake_ns"] == pytest.approx(4 * math.log(100), abs=0.01)


def test_post_prints_the_supply_ramp_apart_from_the_worst(tmp_path, capsys):
    # the ramp run is the slowest, yet the figure is the worst of the five runs of pd
    assert runs_main([str(write_runs(tmp_path, ramp_tau=6e-9))]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["wake_ramp_ns"] == pytest.approx(6 * math.log(100), abs=0.01)
    assert figures["wake_ns"] == pytest.approx(4 * math.log(100), abs=0.01)


@pytest.mark.parametrize("worst", ["off", "pulse5", "pulse20"])
def test_post_picks_the_same_worst_in_any_order(tmp_path, capsys, worst):
    taus = dict.fromkeys(TAUS, 1e-9) | {worst: 4e-9, "pulse10": 3.9e-9}
    assert runs_main([str(write_runs(tmp_path, taus))]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["wake_ns"] == pytest.approx(4 * math.log(100), abs=0.01)
    assert figures["wake_ns"] == figures[f"wake_{worst}_ns"]


def assert_post_fails(folder, capsys, message):
    assert runs_main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert "wake_ns" not in captured.out
    assert message in captured.err


@pytest.mark.parametrize("name", ["wake_op.txt", "wake_off.txt", "wake_pulse10.txt", "wake_ramp.txt"])
def test_post_fails_on_a_missing_file(tmp_path, capsys, name):
    (write_runs(tmp_path) / name).unlink()
    assert_post_fails(tmp_path, capsys, "cannot read")


def test_post_fails_on_a_garbled_waveform(tmp_path, capsys, cases):
    write_runs(tmp_path)
    shutil.copy(cases / "wake_garbled.txt", tmp_path / "wake_pulse5.txt")
    assert_post_fails(tmp_path, capsys, "run pulse5: cannot read")


@pytest.mark.parametrize("text", ["", "vout_op = 0.6\nvout_op = 0.6\n", "vout_op = nan\n"])
def test_post_fails_on_a_garbled_operating_point(tmp_path, capsys, text):
    (write_runs(tmp_path) / "wake_op.txt").write_text(text)
    assert_post_fails(tmp_path, capsys, "is not one line 'vout_op = number'")


def test_post_fails_on_an_operating_point_from_the_case_file(tmp_path, capsys, cases):
    write_runs(tmp_path)
    shutil.copy(cases / "wake_op_garbled.txt", tmp_path / "wake_op.txt")
    assert_post_fails(tmp_path, capsys, "is not one line 'vout_op = number'")


def test_post_reads_an_unsettled_run_as_the_whole_run(tmp_path, capsys):
    # pulse20 settles 2 mV away from the operating point, so it has not woken within the run
    write_runs(tmp_path)
    time, out, pd = run_wave("pulse20", 1e-9)
    np.savetxt(tmp_path / "wake_pulse20.txt", np.column_stack([time, out + 0.002, time, pd]), fmt="%.10e")
    assert runs_main([str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    whole = 1e9 * (time[-1] - (RISE + EDGE / 2 + WIDTHS["pulse20"]))
    assert figures["wake_pulse20_ns"] == pytest.approx(whole, abs=0.01)
    assert figures["wake_ns"] == figures["wake_pulse20_ns"]


def test_post_fails_when_one_run_never_powered_down(tmp_path, capsys):
    write_runs(tmp_path)
    time, _, pd = run_wave("pulse10", 1e-9)
    np.savetxt(tmp_path / "wake_pulse10.txt", np.column_stack([time, np.full(time.size, FINAL), time, pd]), fmt="%.10e")
    assert_post_fails(tmp_path, capsys, "run pulse10: the output never left the band")


def test_post_as_a_command_exits_non_zero(tmp_path):
    command = [sys.executable, "-m", "horizon_rx.measure.wake_runs"]
    done = subprocess.run([*command, str(write_runs(tmp_path / "good"))], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "wake_ns = " in done.stdout
    (write_runs(tmp_path / "bad") / "wake_pulse2.txt").unlink()
    done = subprocess.run([*command, str(tmp_path / "bad")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "wake_ns" not in done.stdout
