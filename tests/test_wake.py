"""Wake-up measurement against hand-worked waveforms, and its failures."""

import math

import numpy as np
import pytest

from horizon_rx.measure.wake import MeasureError, main, read_wrdata, wake_ns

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
    if settled:
        assert wake_ns(time, out, pd_wave(time), operating_point) > 0
    else:
        with pytest.raises(MeasureError, match="has not settled"):
            wake_ns(time, out, pd_wave(time), operating_point)


def test_unsettled_output_fails():
    # still 50 ns into a 60 ns tail at the end of the run
    time = grid()
    out = np.where(time < MIDDLE, 1.2, FINAL + 0.6 * np.exp(-(time - MIDDLE) / 60e-9))
    with pytest.raises(MeasureError, match="has not settled"):
        wake_ns(time, out, pd_wave(time), FINAL)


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
