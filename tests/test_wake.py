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
    for settled in ([], ["--settled", "op"]):
        assert main([str(tmp_path / "wake.txt"), repr(float(out[-1])), *settled]) == 0
        printed = capsys.readouterr().out.strip()
        assert printed.startswith("wake_ns = ")
        assert float(printed.split("=")[1]) == pytest.approx(3 * math.log(100), abs=0.01)
    assert main([str(tmp_path / "absent.txt"), "0.6"]) == 1
    assert "wake measurement failed" in capsys.readouterr().err
    assert main([str(tmp_path / "wake.txt"), "0.6 V"]) == 1
    assert "wake measurement failed" in capsys.readouterr().err


def test_unknown_settled_value_fails():
    time = grid()
    out = np.where(time < MIDDLE, 1.2, FINAL)
    with pytest.raises(MeasureError, match="not 'middle'"):
        wake_ns(time, out, pd_wave(time), FINAL, settled="middle")


# a run settled at the operating point

def test_settled_at_the_operating_point_ignores_the_last_value():
    # the output ends 2 mV above the operating point, inside the 6 mV band,
    # which fails the check at the end but not a run settled at the operating point
    time = grid()
    out = np.where(time < MIDDLE, 1.2, FINAL + 0.002 + 0.6 * np.exp(-(time - MIDDLE) / 3e-9))
    figure = wake_ns(time, out, pd_wave(time), FINAL, settled="op")
    assert figure == pytest.approx(3 * math.log(0.6 / 0.004), abs=0.01)
    assert wake_ns(time, out, pd_wave(time), FINAL) == pytest.approx(1e9 * (time[-1] - MIDDLE), abs=0.01)


@pytest.mark.parametrize("offset, inside", [(0.0099, True), (0.0101, False)])
def test_run_outside_the_band_at_its_end_reads_the_whole_run(offset, inside):
    # settled at the operating point, the output ends 0.99 % or 1.01 % away from it
    time = grid()
    out = np.where(time < MIDDLE, 1.2, np.where(time < MIDDLE + 5e-9, FINAL * 1.05, FINAL * (1 + offset)))
    figure = wake_ns(time, out, pd_wave(time), FINAL, settled="op")
    whole = 1e9 * (time[-1] - MIDDLE)
    assert figure == pytest.approx(5.0 if inside else whole, abs=0.02)
    assert whole > 20


@pytest.mark.parametrize("after_ns, long_enough", [(39.9, False), (40.1, True)])
def test_run_settled_at_the_operating_point_reaches_40_ns_past_pd(after_ns, long_enough):
    # a shorter run's lower bound could pass the 20 ns limit
    time = grid()
    time = time[time <= MIDDLE + after_ns * 1e-9]
    out = np.where(time < MIDDLE, 1.2, FINAL * 1.05)
    if long_enough:
        assert wake_ns(time, out, pd_wave(time), FINAL, settled="op") == pytest.approx(after_ns, abs=0.02)
    else:
        with pytest.raises(MeasureError, match="short of the 40 ns"):
            wake_ns(time, out, pd_wave(time), FINAL, settled="op")


# runs that start powered up and raise pd for a while

RISE = 50e-9


def pulse_wave(time, width, rise=RISE):
    """pd raised at rise for width at half swing, with 100 ps edges."""
    up = np.clip(1.2 * (time - rise) / EDGE, 0, 1.2)
    down = np.clip(1.2 * (time - rise - width) / EDGE, 0, 1.2)
    return up - down


@pytest.mark.parametrize("settled", ["end", "op"])
@pytest.mark.parametrize("back_ns, figure", [(59.95, 0.0), (60.15, 0.1)])
def test_pulse_run_reads_zero_only_if_back_in_band_before_pd_falls(back_ns, figure, settled):
    # pd is half way down at 60.05 ns, and the output 5 % high from 51 ns until back_ns
    time = grid()
    out = np.where((time >= 51e-9) & (time < back_ns * 1e-9), FINAL * 1.05, FINAL)
    assert wake_ns(time, out, pulse_wave(time, 10e-9), FINAL, settled=settled) == pytest.approx(figure, abs=0.01)


@pytest.mark.parametrize("settled", ["end", "op"])
@pytest.mark.parametrize("offset, left", [(0.0101, True), (0.0099, False)])
def test_pulse_run_must_leave_the_band_while_pd_is_high(offset, left, settled):
    time = grid()
    out = np.where((time >= 51e-9) & (time < 55e-9), FINAL * (1 + offset), FINAL)
    if left:
        assert wake_ns(time, out, pulse_wave(time, 10e-9), FINAL, settled=settled) == 0.0
    else:
        with pytest.raises(MeasureError, match="never left the band"):
            wake_ns(time, out, pulse_wave(time, 10e-9), FINAL, settled=settled)


def test_pulse_run_that_never_left_the_band_fails():
    time = grid()
    with pytest.raises(MeasureError, match="never left the band"):
        wake_ns(time, np.full(time.size, FINAL), pulse_wave(time, 10e-9), FINAL)


def test_excursion_before_pd_rises_is_no_power_down():
    # out of the band from 10 ns to 20 ns, while pd is still low
    time = grid()
    out = np.where((time >= 10e-9) & (time < 20e-9), FINAL * 1.05, FINAL)
    with pytest.raises(MeasureError, match="never left the band"):
        wake_ns(time, out, pulse_wave(time, 10e-9), FINAL, settled="op")


# the bench's post script over its runs

WIDTHS = {"pulse2": 2e-9, "pulse5": 5e-9, "pulse10": 10e-9, "pulse20": 20e-9}
TAUS = {"off": 3e-9, "pulse2": 2e-9, "pulse5": 4e-9, "pulse10": 1e-9, "pulse20": 3.5e-9}
# the bench of the specification raises pd at 2 ns and ends 60 ns after it falls
SHORT_RISE, SHORT_AFTER = 2e-9, 60e-9

RAMP_START, RAMP_END = 50e-9, 60e-9


def ramp_wave(time):
    """The supply's distance from its final 1.2 V while it ramps up from 50 ns to 60 ns."""
    return np.interp(time, [RAMP_START, RAMP_END], [1.2, 0.0])


def pulse_fall(run, form):
    rise = SHORT_RISE if form == "short" else RISE
    return rise + EDGE / 2 + WIDTHS[run]


def run_wave(run, tau, form="short"):
    """Time, out and pd of one run, out 0.6 V above FINAL while pd is high and back to it with tau."""
    if run == "ramp":
        time = np.arange(0, 300e-9 + 1e-12, 20e-12)
        pd, fall = ramp_wave(time), (RAMP_START + RAMP_END) / 2
    elif run == "off":
        time = np.arange(0, 300e-9 + 1e-12, 20e-12)
        pd, fall = pd_wave(time), MIDDLE
    else:
        fall = pulse_fall(run, form)
        end = fall + SHORT_AFTER if form == "short" else 300e-9
        time = np.arange(0, end + 1e-12, 20e-12)
        pd = pulse_wave(time, WIDTHS[run], SHORT_RISE if form == "short" else RISE)
    high = np.where(pd > 0.6, FINAL + 0.6, FINAL)
    out = np.where(time < fall, high, FINAL + 0.6 * np.exp(-(time - fall) / tau))
    return time, out, pd


def save(folder, run, time, out, pd):
    np.savetxt(folder / f"wake_{run}.txt", np.column_stack([time, out, time, pd]), fmt="%.10e")


def write_runs(folder, taus=TAUS, operating_point=FINAL, form="short"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wake_op.txt").write_text(f"vout_op = {operating_point:.6e}\n")
    for run, tau in taus.items():
        save(folder, run, *run_wave(run, tau, form))
    return folder


def write_ramp(folder, tau=6e-9, operating_point=FINAL):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wake_op.txt").write_text(f"vout_op = {operating_point:.6e}\n")
    save(folder, "ramp", *run_wave("ramp", tau))
    return folder


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("form", ["short", "long"])
def test_post_prints_every_run_and_the_worst(tmp_path, capsys, form):
    assert runs_main([str(write_runs(tmp_path, form=form)), "--form", form]) == 0
    figures = printed(capsys.readouterr().out)
    for run, tau in TAUS.items():
        assert figures[f"wake_{run}_ns"] == pytest.approx(1e9 * tau * math.log(100), abs=0.01)
    assert figures["wake_ns"] == pytest.approx(4 * math.log(100), abs=0.01)
    assert ("wake_pulse2_end_mv" in figures) == (form == "long")


def test_post_takes_the_short_form_unless_told(tmp_path, capsys):
    write_runs(tmp_path)
    assert runs_main([str(tmp_path)]) == 0
    default = capsys.readouterr().out
    assert runs_main([str(tmp_path), "--form", "short"]) == 0
    assert capsys.readouterr().out == default


def test_long_form_prints_how_far_each_run_ends_from_the_operating_point(tmp_path, capsys):
    write_runs(tmp_path, form="long")
    time, out, pd = run_wave("pulse5", TAUS["pulse5"], "long")
    save(tmp_path, "pulse5", time, out - 0.0004, pd)
    assert runs_main([str(tmp_path), "--form", "long"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["wake_pulse5_end_mv"] == pytest.approx(-0.4, abs=1e-4)
    assert figures["wake_off_end_mv"] == pytest.approx(0, abs=1e-4)


def test_ramp_form_prints_the_ramp_alone(tmp_path, capsys):
    assert runs_main([str(write_ramp(tmp_path)), "--form", "ramp"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures == {"wake_ramp_ns": pytest.approx(6 * math.log(100), abs=0.01)}


@pytest.mark.parametrize("form", ["short", "long"])
@pytest.mark.parametrize("worst, next_worst", [("off", "pulse10"), ("pulse10", "off"), ("pulse2", "pulse20"),
                                               ("pulse20", "pulse2"), ("pulse5", "pulse10"), ("pulse10", "pulse5")])
def test_post_picks_the_same_worst_in_either_order(tmp_path, capsys, worst, next_worst, form):
    taus = dict.fromkeys(TAUS, 1e-9) | {worst: 4e-9, next_worst: 3.9e-9}
    assert runs_main([str(write_runs(tmp_path, taus, form=form)), "--form", form]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["wake_ns"] == pytest.approx(4 * math.log(100), abs=0.01)
    assert figures["wake_ns"] == figures[f"wake_{worst}_ns"]
    assert figures[f"wake_{next_worst}_ns"] == pytest.approx(3.9 * math.log(100), abs=0.01)


def assert_post_fails(folder, capsys, message, form="short"):
    assert runs_main([str(folder), "--form", form]) == 1
    captured = capsys.readouterr()
    assert "wake_" not in captured.out
    assert message in captured.err


@pytest.mark.parametrize("form", ["short", "long"])
@pytest.mark.parametrize("name", ["wake_op.txt", "wake_off.txt", "wake_pulse2.txt", "wake_pulse5.txt",
                                  "wake_pulse10.txt", "wake_pulse20.txt"])
def test_post_fails_on_a_missing_file(tmp_path, capsys, name, form):
    (write_runs(tmp_path, form=form) / name).unlink()
    assert_post_fails(tmp_path, capsys, "cannot read", form)


@pytest.mark.parametrize("name", ["wake_op.txt", "wake_ramp.txt"])
def test_ramp_form_fails_on_a_missing_file(tmp_path, capsys, name):
    (write_ramp(tmp_path) / name).unlink()
    assert_post_fails(tmp_path, capsys, "cannot read", "ramp")


@pytest.mark.parametrize("form, run", [("short", "pulse5"), ("short", "off"), ("long", "pulse20"), ("ramp", "ramp")])
def test_post_fails_on_a_garbled_waveform(tmp_path, capsys, cases, form, run):
    write_ramp(tmp_path) if form == "ramp" else write_runs(tmp_path, form=form)
    shutil.copy(cases / "wake_garbled.txt", tmp_path / f"wake_{run}.txt")
    assert_post_fails(tmp_path, capsys, f"run {run}: cannot read", form)


def test_post_fails_on_a_waveform_with_three_columns(tmp_path, capsys):
    write_runs(tmp_path)
    time, out, _ = run_wave("pulse10", 1e-9)
    np.savetxt(tmp_path / "wake_pulse10.txt", np.column_stack([time, out, time]), fmt="%.10e")
    assert_post_fails(tmp_path, capsys, "run pulse10: the waveform")


@pytest.mark.parametrize("text", ["", "vout_op = 0.6\nvout_op = 0.6\n", "vout_op = nan\n", "vout_op = 0.6 V\n"])
def test_post_fails_on_a_garbled_operating_point(tmp_path, capsys, text):
    (write_runs(tmp_path) / "wake_op.txt").write_text(text)
    assert_post_fails(tmp_path, capsys, "is not one line 'vout_op = number'")


def test_post_fails_on_an_operating_point_from_the_case_file(tmp_path, capsys, cases):
    write_runs(tmp_path)
    shutil.copy(cases / "wake_op_garbled.txt", tmp_path / "wake_op.txt")
    assert_post_fails(tmp_path, capsys, "is not one line 'vout_op = number'")


@pytest.mark.parametrize("miss_mv, settled", [(0.99, True), (1.01, False)])
def test_post_reads_an_unsettled_run_from_power_down_as_the_whole_run(tmp_path, capsys, miss_mv, settled):
    # the run from power-down settles just inside or just outside 1 mV of the operating point
    write_runs(tmp_path)
    time, out, pd = run_wave("off", TAUS["off"])
    save(tmp_path, "off", time, out + miss_mv / 1000, pd)
    assert runs_main([str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    whole = 1e9 * (time[-1] - MIDDLE)
    if settled:
        assert figures["wake_off_ns"] < 20
    else:
        assert figures["wake_off_ns"] == pytest.approx(whole, abs=0.01)
        assert figures["wake_ns"] == figures["wake_off_ns"]


@pytest.mark.parametrize("offset, inside", [(0.0099, True), (0.0101, False)])
def test_post_reads_a_pulse_run_outside_the_band_at_its_end_as_a_failing_bound(tmp_path, capsys, offset, inside):
    # pulse20 comes back to 0.99 % or 1.01 % above the operating point and stays there
    write_runs(tmp_path)
    time, out, pd = run_wave("pulse20", 1e-9)
    fall = pulse_fall("pulse20", "short")
    save(tmp_path, "pulse20", time, np.where(time < fall + 2e-9, out, FINAL * (1 + offset)), pd)
    assert runs_main([str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    if inside:
        assert figures["wake_pulse20_ns"] < 3
    else:
        assert figures["wake_pulse20_ns"] == pytest.approx(1e9 * SHORT_AFTER, abs=0.05)
        assert figures["wake_ns"] == figures["wake_pulse20_ns"] > 20


def test_post_settles_pulse_runs_at_the_operating_point(tmp_path, capsys):
    # pulse5 ends 2 mV off the operating point, inside its 6 mV band: a pulse
    # run has no check at its end, yet its band is centred on the operating point
    write_runs(tmp_path)
    time, out, pd = run_wave("pulse5", TAUS["pulse5"])
    save(tmp_path, "pulse5", time, out + 0.002, pd)
    assert runs_main([str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["wake_pulse5_ns"] == pytest.approx(4 * math.log(0.6 / 0.004), abs=0.01)


def test_post_fails_on_a_pulse_run_cut_short(tmp_path, capsys):
    write_runs(tmp_path)
    time, out, pd = run_wave("pulse10", TAUS["pulse10"])
    keep = time <= pulse_fall("pulse10", "short") + 30e-9
    save(tmp_path, "pulse10", time[keep], out[keep], pd[keep])
    assert_post_fails(tmp_path, capsys, "run pulse10: the run ends 30.0 ns after pd falls")


def test_post_fails_when_one_run_never_powered_down(tmp_path, capsys):
    write_runs(tmp_path)
    time, _, pd = run_wave("pulse10", 1e-9)
    save(tmp_path, "pulse10", time, np.full(time.size, FINAL), pd)
    assert_post_fails(tmp_path, capsys, "run pulse10: the output never left the band")


def test_post_as_a_command_exits_non_zero(tmp_path):
    command = [sys.executable, "-m", "horizon_rx.measure.wake_runs"]
    done = subprocess.run([*command, str(write_runs(tmp_path / "good"))], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "wake_ns = " in done.stdout
    (write_runs(tmp_path / "bad") / "wake_pulse2.txt").unlink()
    done = subprocess.run([*command, str(tmp_path / "bad")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "wake_ns" not in done.stdout
    done = subprocess.run([*command, str(tmp_path / "good"), "--form", "middle"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "wake_ns" not in done.stdout


# the release bench of the mismatch samples: pd high from the start, falling at 5 ns, run ended 65 ns later
RELEASE_FALL, RELEASE_AFTER = 5e-9, 65e-9


def write_release(folder, tau=3e-9, operating_point=FINAL, after=RELEASE_AFTER, offset=0.0):
    """One release run whose output comes back to the operating point with tau, then sits `offset` above it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wake_op.txt").write_text(f"vout_op = {operating_point:.6e}\n")
    time = np.arange(0, RELEASE_FALL + after + 1e-12, 20e-12)
    pd = np.clip(1.2 * (1 - (time - RELEASE_FALL) / EDGE), 0, 1.2)
    fall = RELEASE_FALL + EDGE / 2
    out = np.where(time < fall, FINAL + 0.6, operating_point * (1 + offset) + 0.6 * np.exp(-(time - fall) / tau))
    save(folder, "release", time, out, pd)
    return folder


def test_release_form_prints_the_release_alone(tmp_path, capsys):
    assert runs_main([str(write_release(tmp_path)), "--form", "release"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures == {"wake_release_ns": pytest.approx(3 * math.log(100), abs=0.01),
                       "wake_ns": pytest.approx(3 * math.log(100), abs=0.01)}


@pytest.mark.parametrize("offset, inside", [(0.0099, True), (0.0101, False)])
def test_release_form_settles_at_the_operating_point(tmp_path, capsys, offset, inside):
    # the output ends 0.99 % or 1.01 % above the operating point, so the band's edge is 0.01 % of it
    # above the end when inside, and no settling at the run's own end rescues the other case
    assert runs_main([str(write_release(tmp_path, offset=offset)), "--form", "release"]) == 0
    figure = printed(capsys.readouterr().out)["wake_ns"]
    if inside:
        assert figure == pytest.approx(3 * math.log(0.6 / (0.0001 * FINAL)), abs=0.01)
    else:
        assert figure == pytest.approx(1e9 * RELEASE_AFTER, abs=0.05)


def test_release_form_fails_on_a_run_cut_short(tmp_path, capsys):
    write_release(tmp_path, after=35e-9)
    assert_post_fails(tmp_path, capsys, "run release: the run ends 34.9 ns after pd falls", "release")


@pytest.mark.parametrize("name", ["wake_op.txt", "wake_release.txt"])
def test_release_form_fails_on_a_missing_file(tmp_path, capsys, name):
    (write_release(tmp_path) / name).unlink()
    assert_post_fails(tmp_path, capsys, "cannot read", "release")


def test_release_form_fails_on_a_garbled_waveform(tmp_path, capsys, cases):
    write_release(tmp_path)
    shutil.copy(cases / "wake_garbled.txt", tmp_path / "wake_release.txt")
    assert_post_fails(tmp_path, capsys, "run release: cannot read", "release")
