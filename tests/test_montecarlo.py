import pytest

from horizon_rx.views.montecarlo import MonteCarloError, samples, statistics, worst


def sample(folder, number, text, seed=True):
    path = folder / f"tt_sample_{number}"
    path.mkdir(parents=True)
    (path / "run.sp").write_text(f".option seed={number}\n" if seed else "* no seed\n")
    (path / "run.log").write_text(text)


@pytest.mark.parametrize("values", [{1: 47.9, 2: 48.5}, {1: 48.5, 2: 47.9}])
def test_least_sample(values):
    assert worst(values, True)[1] == 47.9


@pytest.mark.parametrize("values", [{1: 3.9, 2: 3.7}, {1: 3.7, 2: 3.9}])
def test_greatest_sample(values):
    assert worst(values, False)[1] == 3.9


@pytest.mark.parametrize("values", [{1: 300.0, 2: 320.0, 3: 322.0}, {1: 322.0, 2: 320.0, 3: 300.0}])
def test_sample_farthest_from_the_mean(values):
    assert worst(values, None)[1] == 300.0


def test_statistics_of_two_benches(tmp_path):
    for number, (zt, bw, power, vout) in enumerate([(48.0, 8.0, 4.8, 310.0), (49.0, 8.4, 4.2, 330.0)], start=1):
        sample(tmp_path / "ac", number, f"zt_dbohm = {zt}\nbw_ghz = {bw}\n")
        sample(tmp_path / "dc", number, f"power_mw = {power}\nvout_mv = {vout}\n")
    rows, seeds = statistics(tmp_path / "ac", tmp_path / "dc")
    assert seeds == [1, 2]
    assert rows["output DC level"][1] == pytest.approx(320.0)
    assert rows["supply current"][4] == pytest.approx(4.8 / 1.2)
    assert rows["transimpedance"][2] == pytest.approx(0.7071, rel=1e-3)


def test_missing_folder_seed_and_garbled_value_fail(tmp_path):
    with pytest.raises(MonteCarloError, match="does not exist"):
        samples(tmp_path / "absent")
    sample(tmp_path / "a", 1, "zt_dbohm = 48\n", seed=False)
    with pytest.raises(MonteCarloError, match="sets no seed"):
        samples(tmp_path / "a")
    sample(tmp_path / "b", 1, "zt_dbohm = fast\n")
    with pytest.raises(MonteCarloError, match="not a number"):
        samples(tmp_path / "b")


def test_a_figure_missing_from_a_sample_fails(tmp_path):
    sample(tmp_path / "ac", 1, "zt_dbohm = 48\n")
    sample(tmp_path / "dc", 1, "power_mw = 4\nvout_mv = 320\n")
    with pytest.raises(MonteCarloError, match="printed no bw_ghz"):
        statistics(tmp_path / "ac", tmp_path / "dc")
