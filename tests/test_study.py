"""Sizing study measurements on hand-made responses and waveforms, and their failures."""

import math

import numpy as np
import pytest

from horizon_rx.sizing import study
from horizon_rx.sizing.devices import SimulationError
from horizon_rx.sizing.study import (BANDWIDTH_GHZ, DIODE_MV, NOISE_UA, STACK_MV, TRANSIMPEDANCE_DBOHM, StudyError,
                                     bandwidth, closest, crossing, decibels, fit_tau, last_outside, noise_groups,
                                     peaking, predicted_wake, read_columns, read_raw, scaled_counts, stack_margin,
                                     swing_time, verdict, worst)

FREQUENCY = np.logspace(7, 11, 801)
TIME = np.arange(0, 100e-9, 10e-12)


def first_order(corner, gain=1.0):
    return gain / np.abs(1 + 1j * FREQUENCY / corner)


# bandwidth and transimpedance

@pytest.mark.parametrize("corner_ghz, expected", [(7.79, "missed"), (7.81, "met")])
def test_bandwidth_just_past_the_limit(corner_ghz, expected):
    corner = corner_ghz * 1e9
    # -3 dB from the value at 100 MHz, which sits a little under the DC gain
    exact = corner * math.sqrt(1 + 2 * (study.REFERENCE_HZ / corner) ** 2)
    measured = bandwidth(FREQUENCY, first_order(corner))
    assert measured == pytest.approx(exact, rel=1e-4)
    assert verdict(measured / 1e9, BANDWIDTH_GHZ) == expected


@pytest.mark.parametrize("zt, expected", [(47.99, "missed"), (48.01, "met")])
def test_transimpedance_just_past_the_limit(zt, expected):
    measured = decibels(FREQUENCY, first_order(50e9, 10 ** (zt / 20)))
    assert measured == pytest.approx(zt, abs=1e-3)
    assert verdict(measured, TRANSIMPEDANCE_DBOHM) == expected


def test_bandwidth_takes_the_first_crossing():
    # a dip below -3 dB at 2 GHz that recovers, then the real roll-off at 20 GHz
    shape = np.interp(np.log10(FREQUENCY), [7, 9, 9.3, 9.6, 10, 10.3, 11], [1, 1, 0.5, 1, 1, 0.5, 0.1])
    dip = bandwidth(FREQUENCY, shape)
    assert 1e9 < dip < 2e9


def test_peaking_of_a_second_order_response():
    # Q of 1 peaks at Q / sqrt(1 - 1 / 4 Q^2), 1.249 dB
    ratio = FREQUENCY / 10e9
    shape = 1 / np.abs(1 - ratio ** 2 + 1j * ratio)
    assert peaking(FREQUENCY, shape) == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=0.01)
    assert peaking(FREQUENCY, first_order(10e9)) == 0


def test_response_that_never_falls_fails():
    with pytest.raises(StudyError, match="never falls 3 dB"):
        bandwidth(FREQUENCY, first_order(1e12))


@pytest.mark.parametrize("frequency, magnitude, message", [
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, 1.0), "not a number"),
    (FREQUENCY[::-1], first_order(5e9), "does not increase"),
    (FREQUENCY[:10], first_order(5e9), "differ in length"),
    (FREQUENCY, -first_order(5e9), "not positive"),
    (FREQUENCY[FREQUENCY > 2e8], first_order(5e9)[FREQUENCY > 2e8], "outside the sweep"),
])
def test_garbled_response_fails(frequency, magnitude, message):
    with pytest.raises(StudyError, match=message):
        bandwidth(frequency, magnitude)


# limits and the worst case

@pytest.mark.parametrize("difference_mv, expected", [(0.499, "met"), (0.501, "missed"), (-0.501, "missed")])
def test_diode_bound(difference_mv, expected):
    assert verdict(abs(difference_mv), DIODE_MV, least=False) == expected


@pytest.mark.parametrize("total_ua, expected", [(1.999, "met"), (2.001, "missed")])
def test_noise_budget(total_ua, expected):
    assert verdict(total_ua, NOISE_UA, least=False) == expected


@pytest.mark.parametrize("value", [None, float("nan"), "7.9"])
def test_verdict_refuses_what_is_not_a_figure(value):
    with pytest.raises(StudyError, match="not a figure"):
        verdict(value, BANDWIDTH_GHZ)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = [{"case": "ss_cold", "bw": 7.6}, {"case": "ss_hot", "bw": 7.25}][::order]
    assert worst(rows, "bw")["case"] == "ss_hot"
    assert worst(rows, "bw", least=False)["case"] == "ss_cold"


@pytest.mark.parametrize("rows", [[], [{"case": "tt"}], [{"case": "tt", "bw": float("nan")}],
                                  [{"case": "tt", "bw": "8"}]])
def test_worst_without_figures_fails(rows):
    with pytest.raises(StudyError):
        worst(rows, "bw")


@pytest.mark.parametrize("order", [1, -1])
def test_closest_current_in_both_orders(order):
    candidates = [((8, 10), 3.70), ((10, 14), 3.84), ((12, 16), 4.20)][::order]
    assert closest(candidates, 3.885)[0] == (10, 14)


def test_closest_without_candidates_fails():
    with pytest.raises(StudyError, match="no candidates"):
        closest([], 3.885)


def test_scaled_counts_stay_even_and_in_ratio():
    counts = scaled_counts(6, 8)
    assert (6, 8) in counts
    assert len(set(counts)) == len(counts)
    assert all(m1 % 2 == 0 and m2 % 2 == 0 and m2 >= 2 for m1, m2 in counts)
    assert all(abs(m2 / m1 - 8 / 6) <= 1 / m1 + 1e-9 for m1, m2 in counts if m1 >= 4)


@pytest.mark.parametrize("vds, expected", [(0.2829, "missed"), (0.2831, "met")])
def test_stack_margin_just_past_the_limit(vds, expected):
    # 188 mV vdsat, 45 mV for 3 sigma, 50 mV to spare
    margin, left = stack_margin(vds, 0.188)
    assert margin == pytest.approx(vds - 0.188)
    assert verdict(left * 1e3, STACK_MV) == expected


# wake

def settling(start, first, final, tau):
    since = np.clip(TIME - start, 0, None)
    return final + (first - final) * np.exp(-since / tau)


def test_fit_recovers_the_time_constant():
    g2 = settling(10e-9, 1.2, 0.45, 1.3e-9)
    assert fit_tau(TIME, g2, 0.45, 12e-9, 25e-9, 2e-3) == pytest.approx(1.3e-9, rel=1e-3)


def test_fit_of_a_growing_error_fails():
    g2 = 0.45 + 1e-3 * np.exp(TIME / 20e-9)
    with pytest.raises(StudyError, match="does not decay"):
        fit_tau(TIME, g2, 0.45, 10e-9, 60e-9, 1e-4)


def test_fit_with_too_few_points_fails():
    g2 = settling(10e-9, 1.2, 0.45, 1.3e-9)
    with pytest.raises(StudyError, match="too few"):
        fit_tau(TIME, g2, 0.45, 40e-9, 60e-9, 2e-3)


def test_startup_is_the_last_exit_from_the_band():
    # 0.5 V of error decays into 10 mV after 1 ns ln 50
    nb = settling(50e-9, 0.0, 0.5, 1e-9)
    assert last_outside(TIME, nb, 0.5, 0.01, 50e-9) == pytest.approx(1e-9 * math.log(50), rel=1e-3)
    assert last_outside(TIME, np.full(TIME.size, 0.5), 0.5, 0.01, 50e-9) == 0


def test_value_outside_the_band_at_the_end_fails():
    nb = settling(50e-9, 0.0, 0.5, 30e-9)
    with pytest.raises(StudyError, match="end of the run"):
        last_outside(TIME, nb, nb[-1] + 0.1, 0.01, 50e-9)


def test_slew_is_ninety_percent_of_the_swing():
    g2 = settling(50e-9, 1.2, 0.45, 1e-9)
    assert swing_time(TIME, g2, 50e-9) == pytest.approx(1e-9 * math.log(10), rel=1e-3)
    with pytest.raises(StudyError, match="no swing"):
        swing_time(TIME, np.full(TIME.size, 0.45), 50e-9)


def test_window_is_the_falling_crossing_of_half_the_supply():
    wk = np.where(TIME < 65e-9, 1.2, 0.0)
    assert crossing(TIME, wk, 0.6, 50e-9) == pytest.approx(65e-9, abs=10e-12)
    with pytest.raises(StudyError, match="no falling crossing"):
        crossing(TIME, wk, 0.6, 70e-9)


def test_predicted_wake():
    # 5 ns + 1 ns + 1 ns ln(1.49 x 75 mV / 3.64 mV)
    settle = 6 + math.log(1.49 * 75 / 3.64)
    assert predicted_wake(14, 5, 1, 1, 0.075, 3.64e-3, kicked=True) == pytest.approx((14, settle))
    assert predicted_wake(14, 5, 1, 1, -0.075, 3.64e-3, kicked=False) == pytest.approx((settle, settle))
    assert predicted_wake(8, 5, 1, 1, 0.075, 3.64e-3, kicked=True) == pytest.approx((settle, settle))
    with pytest.raises(StudyError, match="must be positive"):
        predicted_wake(14, 5, 1, 0, 0.075, 3.64e-3, kicked=True)


# noise split

SOURCES = {"n.xdut.xrf.xr0.nr1": 0.6e-6, "n.xdut.xinput.xmn0.nsg13_lv_nmos": 0.4e-6,
           "n.xdut.xsink.xm0.nsg13_lv_nmos": 0.3e-6, "n.xdut.xsink.xm1.nsg13_lv_nmos": 0.2e-6,
           "n.xdut.xgb_off.xm0.nsg13_lv_nmos": 0.01e-6}


def test_noise_groups_split_the_sink_mirror():
    total = math.sqrt(sum(value ** 2 for value in SOURCES.values()))
    groups = noise_groups(SOURCES, "xm0", total)
    assert groups["Rf"] == pytest.approx(0.6e-6)
    assert groups["M1 and M2"] == pytest.approx(0.4e-6)
    assert groups["sink"] == pytest.approx(0.3e-6)
    assert groups["reference and other mirrors"] == pytest.approx(0.2e-6)
    assert groups[study.REST] == pytest.approx(0.01e-6)
    assert groups["Rs"] == 0


def test_noise_sources_that_miss_the_total_fail():
    with pytest.raises(StudyError, match="not the total"):
        noise_groups(SOURCES, "xm0", 1.0e-6)


def test_noise_source_outside_the_block_fails():
    with pytest.raises(StudyError, match="not a device of the front-end"):
        noise_groups({"n.xm1.nsg13_lv_nmos": 1e-6}, "xm0", 1e-6)


# ngspice files

def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency zout\n 1e7 100\n 1e8 99\n 1e9 70\n")
    data = read_columns(path, ("frequency", "zout"))
    assert list(data["zout"]) == [100, 99, 70]


@pytest.mark.parametrize("text, message", [
    (" frequency zout\n 1e7 100\n 1e8 9x9\n 1e9 70\n", "not a number"),
    (" frequency zn1\n 1e7 100\n 1e8 99\n 1e9 70\n", "lacks zout"),
    (" frequency zout\n 1e7 100\n 1e8\n 1e9 70\n", "do not match"),
    ("", "empty"),
])
def test_garbled_columns_fail(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        read_columns(path, ("frequency", "zout"))


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="wrote no ac.txt"):
        read_columns(tmp_path / "ac.txt", ("frequency",))


RAW = ("Title: noise\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
       "\t0\ti(inoise_total)\tcurrent\n\t1\ti(inoise_total_n.xdut.xrf.xr0.nr1_body 1/f noise)\tcurrent\n"
       "Values:\n 0\t1.5e-06\n\t2.0e-09\n")


def test_raw_file_is_read_with_bare_names(tmp_path):
    path = tmp_path / "noise2.raw"
    path.write_text(RAW)
    vectors = read_raw(path)
    assert vectors["inoise_total"][0] == 1.5e-6
    assert vectors["inoise_total_n.xdut.xrf.xr0.nr1_body 1/f noise"][0] == 2e-9


@pytest.mark.parametrize("text, message", [
    (RAW.replace("\t2.0e-09\n", ""), "do not fill"),
    (RAW.replace("No. Points: 1", "No. Points: 2"), "do not fill"),
    (RAW.replace(" 0\t1.5e-06", " 1\t1.5e-06"), "out of order"),
    (RAW.replace("Values:", "Binary:"), "not an ASCII raw file"),
])
def test_garbled_raw_file_fails(tmp_path, text, message):
    path = tmp_path / "noise2.raw"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        read_raw(path)


# parts of the netlist

def instances(text, name):
    body = text.split(f".subckt {name} ", 1)[1].split(f".ends {name}", 1)[0]
    return {line.split()[0] for line in body.splitlines()[1:]}


def test_back_end_part_holds_the_back_end_and_its_bias():
    block = study.Block()
    part = block.part("backend", ("n1", "out", "pd", "vdd", "vss"),
                      lambda _, nets: set(nets.values()) <= study.BACKEND_NETS)
    assert instances(part, "backend") == {"Xm3", "Xrl", "Xrs", "Xcs", "Xm4", "Xenable", "Xrref", "Xsink", "Xnb_off"}


def test_sink_device_is_the_mirror_output():
    block = study.Block()
    assert block.path("sink", "vdss", "out") == "@n.xdut.xsink.xm0.nsg13_lv_nmos[vdss]"
    with pytest.raises(StudyError, match="no instance nokit"):
        block.devices("nokit")


def test_unknown_study_fails(tmp_path):
    with pytest.raises(StudyError, match="unknown study 'nokit'"):
        study.study("nokit", tmp_path)


@pytest.mark.parametrize("argv", [["dc_stack", "--sigma-mv", "-1"], ["dc_stack", "--sigma-mv", "0"],
                                  ["dc_stack", "--sigma-mv", "five"], ["wake", "--sigma-mv", "5"]])
def test_sigma_option_refuses_what_it_cannot_use(argv):
    with pytest.raises(SystemExit) as stop:
        study.main(argv)
    assert stop.value.code == 2
