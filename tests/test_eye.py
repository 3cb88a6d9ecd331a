"""Eye measurement against the pattern itself, a hand-worked ISI case and broken waveforms."""

from pathlib import Path

import numpy as np
import pytest

from horizon_rx.measure.eye import (CLEAN, DELAY_BITS, NOISY, PATTERN_BITS, RUN_BITS, UNIT_INTERVAL, MeasureError,
                                    bench_text, main, measure, noise_amplitude, prbs7, read_wrdata)
from horizon_rx.views import eye as picture

ROOT = Path(__file__).parent.parent
BITS = np.array(prbs7())
STEP = 1e-12
BASE = 0.3
SWING = 0.03


def staircase(levels, periods=2.5):
    """v(out) holding levels[k] over bit k, on a 1 ps grid, the pattern repeated."""
    time = np.arange(0, periods * PATTERN_BITS * UNIT_INTERVAL, STEP)
    index = np.floor(time / UNIT_INTERVAL + 1e-9).astype(int) % PATTERN_BITS
    return time, BASE + SWING * np.asarray(levels)[index]


def test_prbs7_has_period_127_and_64_ones():
    bits = prbs7(count=3 * PATTERN_BITS)
    assert len(prbs7()) == 127 and sum(prbs7()) == 64
    assert bits[PATTERN_BITS:] == bits[:-PATTERN_BITS]
    assert all(bits[shift:shift + PATTERN_BITS] != bits[:PATTERN_BITS] for shift in range(1, PATTERN_BITS))
    # every 7-bit word but all zeros, once a period
    words = {tuple(bits[k:k + 7]) for k in range(PATTERN_BITS)}
    assert len(words) == 127 and (0,) * 7 not in words


def test_bad_seed_fails():
    with pytest.raises(MeasureError, match="seed"):
        prbs7(seed=0)


def test_noise_amplitude():
    # 20 pA/sqrt(Hz) at 5 ps: 20e-12 * sqrt(1e11) = 6.3246 uA
    assert noise_amplitude() == pytest.approx(6.3246e-6, rel=1e-4)


def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches" / "tia_eye.sp").read_text() == bench_text()


def test_pattern_itself_opens_fully():
    trace = staircase(BITS)
    figures = measure(trace, trace)
    assert figures["height_pct"] == pytest.approx(100)
    assert figures["clean_pct"] == pytest.approx(100)
    assert figures["swing_mv"] == pytest.approx(1e3 * SWING)


def test_inverted_output_reads_the_same():
    time, value = staircase(BITS)
    trace = (time, 2 * BASE - value)
    figures = measure(trace, trace)
    assert figures["polarity"] == -1
    assert figures["height_pct"] == pytest.approx(100)


def test_isi_of_the_previous_bit():
    # Each bit is pulled by d = 0.1 toward the bit before it, so a '1' after
    # a '0' sits at 1 - d and a '0' after a '1' at d. The opening is
    # (1 - d) - d = 0.8. A period holds 32 runs of ones and 32 of zeros, so
    # 32 of the 64 ones follow a '0' and 32 of the 63 zeros follow a '1'.
    # The mean '1' is 1 - 32 d / 64 = 0.95, the mean '0' 32 d / 63 = 0.050794,
    # the swing 0.899206, and the height 0.8 / 0.899206 = 88.967 %.
    d = 0.1
    previous = np.roll(BITS, 1)
    assert np.sum((BITS == 1) & (previous == 0)) == 32
    assert np.sum((BITS == 0) & (previous == 1)) == 32
    trace = staircase(BITS + d * (previous - BITS))
    swing = (1 - 32 * d / 64) - 32 * d / 63
    figures = measure(trace, trace)
    assert figures["height_pct"] == pytest.approx(100 * (1 - 2 * d) / swing, abs=1e-6)
    assert figures["height_pct"] == pytest.approx(88.967, abs=0.001)
    assert figures["swing_mv"] == pytest.approx(1e3 * SWING * swing)


def test_closed_eye_reads_zero():
    clean = staircase(BITS)
    time, value = clean
    noise = np.random.default_rng(7).normal(0, SWING / 2, time.size)
    figures = measure(clean, (time, value + noise))
    assert figures["clean_pct"] == pytest.approx(100)
    assert figures["height_pct"] == 0.0


def test_trace_shorter_than_two_periods_fails():
    trace = staircase(BITS, periods=1.9)
    with pytest.raises(MeasureError, match="second pattern period"):
        measure(trace, trace)
    full = staircase(BITS)
    with pytest.raises(MeasureError, match="second pattern period"):
        measure(full, trace)


def test_flat_output_fails():
    time = np.arange(0, 2.5 * PATTERN_BITS * UNIT_INTERVAL, STEP)
    trace = (time, np.full(time.size, BASE))
    with pytest.raises(MeasureError, match="does not follow the pattern"):
        measure(trace, trace)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("0 0.3\nsimulation aborted\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "garbled.txt")
    (tmp_path / "four.txt").write_text("0 0.3 0 1.2\n1e-12 0.3 1e-12 1.2\n2e-12 0.3 2e-12 1.2\n")
    with pytest.raises(MeasureError, match="4 columns"):
        read_wrdata(tmp_path / "four.txt")
    (tmp_path / "nan.txt").write_text("0 0.3\n1e-12 nan\n2e-12 0.3\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(tmp_path / "nan.txt")
    (tmp_path / "back.txt").write_text("0 0.3\n2e-12 0.3\n1e-12 0.3\n")
    with pytest.raises(MeasureError, match="does not increase"):
        read_wrdata(tmp_path / "back.txt")


def test_command_prints_the_figure_and_fails_loudly(tmp_path, capsys):
    for name in (CLEAN, NOISY):
        np.savetxt(tmp_path / name, np.column_stack(staircase(BITS)))
    assert main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["height_pct"]) == pytest.approx(100)
    (tmp_path / NOISY).unlink()
    assert main([str(tmp_path)]) == 1
    assert "eye measurement failed" in capsys.readouterr().err


def deck_times(text):
    """Corner times of the PWL source, and the stop time of each tran, in s."""
    lines = [line for line in text.splitlines() if line.startswith("+ ")]
    corners = " ".join(lines).replace("+ ", "").rstrip(")").split()
    times = [float(word[:-1]) * 1e-12 for word in corners[0::2]]
    stops = [float(line.split()[2].rstrip("n")) * 1e-9 for line in text.splitlines() if line.startswith("tran ")]
    return times, stops


def test_run_covers_the_fold_and_no_more():
    # the fold reads DELAY_BITS from the start of the last bit of the second
    # period, the picture one unit interval more, and nothing later
    times, stops = deck_times(bench_text())
    needed = (2 * PATTERN_BITS + DELAY_BITS) * UNIT_INTERVAL
    assert times[-1] == pytest.approx(needed) and stops == [pytest.approx(needed)] * 2
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("bits, enough", [(RUN_BITS, True), (2 * PATTERN_BITS - 1 + DELAY_BITS, True),
                                          (2 * PATTERN_BITS - 1 + DELAY_BITS - 0.02, False)])
def test_fold_reads_up_to_the_delay_search_after_the_last_folded_bit(bits, enough):
    # the last phase searched is 1 ps short of DELAY_BITS after the start of bit 253
    trace = staircase(BITS, periods=bits / PATTERN_BITS)
    if enough:
        assert measure(trace, trace)["height_pct"] == pytest.approx(100)
    else:
        with pytest.raises(MeasureError, match="second pattern period"):
            measure(trace, trace)


def test_steps_of_the_two_runs():
    # the noiseless run has no noise step, so no breakpoint every 5 ps, and a
    # 5 ps limit; the noisy run a 2 ps limit
    text = bench_text()
    control = text[text.index(".control"):]
    trans = [line.split() for line in control.splitlines() if line.startswith("tran ")]
    assert [(words[1], words[4]) for words in trans] == [("5p", "5p"), ("2p", "2p")]
    assert ".param noise_na=0 noise_step=0" in text
    assert "trnoise({noise_na} {noise_step} 0 0)" in text
    noisy = control.index("alterparam noise_step=5p")
    assert control.index("alterparam noise_na=6.325u") < control.index("reset") < control.index("tran 2p")
    assert control.index("tran 5p") < noisy < control.index("tran 2p")


def test_pictures_at_tt_and_the_slowest_corner(tmp_path):
    run = tmp_path / "run"
    for corner in ("tt", "ss_hot", "ff_hot"):
        folder = run / "spec" / "eye" / f"{corner}_cload_50f_cpd_100f"
        folder.mkdir(parents=True)
        for name in (CLEAN, NOISY):
            np.savetxt(folder / name, np.column_stack(staircase(BITS)))
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "bandwidth,tt cload=50f cpd=100f,8.3,GHz,layout\n"
        "bandwidth,ss_hot cload=50f cpd=100f,7.2,GHz,layout\n"
        "bandwidth,ff_hot cload=50f cpd=100f,9.4,GHz,layout\n")
    assert picture.slowest_corner(run) == "ss_hot"
    picture.main([str(run), str(tmp_path / "doc")])
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == ["eye_ss_hot.png", "eye_tt.png"]

    # two unit intervals of every bit of the second period
    offsets, segments = picture.folded(staircase(BITS), 50e-12)
    assert offsets[0] == pytest.approx(-100) and offsets[-1] == pytest.approx(100)
    assert segments.shape == (PATTERN_BITS, picture.POINTS)
    assert np.allclose(segments[:, picture.POINTS // 2], 1e3 * (BASE + SWING * BITS))


def test_picture_without_bandwidth_or_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit, match="no bandwidth figure"):
        picture.main([str(tmp_path), str(tmp_path / "doc")])
    with pytest.raises(SystemExit, match="0 eye runs at tt"):
        picture.main([str(tmp_path), str(tmp_path / "doc"), "--slowest", "ss_hot"])
