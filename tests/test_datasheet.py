import pytest

from horizon_rx.views import datasheet
from horizon_rx.views.datasheet import DatasheetError, margin, read_table, read_values, rows_table, worst

HEADER = "row,where,value,unit,netlist\n"
MIN_ROW = {"name": "bandwidth", "min": 7, "unit": "GHz", "about": "first -3 dB point above 100 MHz"}
MAX_ROW = {"name": "power", "max": 6, "unit": "mW", "about": "supply power"}
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first -3 dB point above 100 MHz | at least 7 | 7.2 | GHz | ss_hot | 7.2 | 9.4 | met |
| supply power | at most 6 | 5.5 | mW | ff_hot | 3.6 | 5.5 | met |
"""


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return read_values(path)


@pytest.mark.parametrize("lines", [("ss_hot,7.2", "tt,8.3"), ("tt,8.3", "ss_hot,7.2")])
def test_worst_of_a_lower_bound_is_the_least(tmp_path, lines):
    found = values(tmp_path, "".join(f"bandwidth,{line},GHz,layout\n" for line in lines))
    assert worst(MIN_ROW, found["bandwidth"]) == ("ss_hot", 7.2)


@pytest.mark.parametrize("lines", [("ff_hot,5.5", "tt,4.4"), ("tt,4.4", "ff_hot,5.5")])
def test_worst_of_an_upper_bound_is_the_greatest(tmp_path, lines):
    found = values(tmp_path, "".join(f"power,{line},mW,layout\n" for line in lines))
    assert worst(MAX_ROW, found["power"]) == ("ff_hot", 5.5)


def test_margin_sign_follows_the_bound():
    assert margin(MIN_ROW, 7.2)[0] == pytest.approx(0.2)
    assert margin(MAX_ROW, 6.5)[0] == pytest.approx(-0.5)


def test_rows_table_names_the_worst_corner_and_the_run(tmp_path):
    found = values(tmp_path, "bandwidth,ss_hot,7.2,GHz,layout\npower,ff_hot,5.5,mW,layout\n")
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    text = rows_table([MIN_ROW, MAX_ROW], found, read_table(path), "the run")
    assert "| bandwidth | first -3 dB point above 100 MHz | at least 7 GHz | 7.2 GHz | ss_hot |" in text
    assert "Figures from the run." in text


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rows_table_pairs_each_row_with_its_words_in_either_order(tmp_path, order):
    found = values(tmp_path, "bandwidth,ss_hot,7.2,GHz,layout\npower,ff_hot,5.5,mW,layout\n")
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    specs = [[MIN_ROW, MAX_ROW][k] for k in order]
    text = rows_table(specs, found, read_table(path), "the run")
    assert "| bandwidth | first -3 dB point above 100 MHz | at least 7 GHz | 7.2 GHz | ss_hot |" in text
    assert "| power | supply power | at most 6 mW | 5.5 mW | ff_hot |" in text


def test_a_row_whose_words_are_not_in_the_table_fails(tmp_path):
    found = values(tmp_path, "bandwidth,ss_hot,7.2,GHz,layout\npower,ff_hot,5.5,mW,layout\n")
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    with pytest.raises(DatasheetError, match="0 rows that read as the row power"):
        rows_table([MIN_ROW, dict(MAX_ROW, about="supply power, powered up")], found, read_table(path), "the run")


def test_a_row_missing_from_the_values_fails(tmp_path):
    found = values(tmp_path, "bandwidth,ss_hot,7.2,GHz,layout\n")
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    with pytest.raises(DatasheetError, match="no figure of the row power"):
        rows_table([MIN_ROW, MAX_ROW], found, read_table(path), "the run")


@pytest.mark.parametrize("text, message", [
    ("bandwidth,ss_hot,7.2,,layout\n", "without its unit"),
    ("bandwidth,ss_hot,fast,GHz,layout\n", "not a number"),
    ("bandwidth,ss_hot,7.2,GHz\n", "4 fields"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        values(tmp_path, text)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(DatasheetError, match="does not exist"):
        read_table(tmp_path / "absent.md")
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| 7.2 | 9.4 | met |", "| 7.2 | met |"))
    with pytest.raises(DatasheetError, match="cells, not 8"):
        read_table(path)


def test_mismatch_wake_sentence_gives_the_span_of_the_samples():
    values = {"wakeup_mc": [("tt sample 1", 12.3, "ns"), ("tt sample 2", 11.5, "ns")]}
    assert datasheet.mismatch_wake(values, 20) == ("Under mismatch the wake-up holds its row in all 2 samples "
                                                   "at tt, which take 11.5 ns to 12.3 ns.")


@pytest.mark.parametrize("first, second", [(20.01, 11.5), (11.5, 20.01)])
def test_mismatch_wake_sentence_counts_a_sample_just_past_the_limit(first, second):
    values = {"wakeup_mc": [("tt sample 1", first, "ns"), ("tt sample 2", second, "ns")]}
    assert datasheet.mismatch_wake(values, 20).startswith("Under mismatch the wake-up fails its row in 1 of the 2")


def test_mismatch_wake_sentence_fails_without_the_row():
    with pytest.raises(datasheet.DatasheetError, match="wakeup_mc"):
        datasheet.mismatch_wake({"wakeup": [("tt", 12.0, "ns")]}, 20)


def test_limits_follow_the_include_from_the_project_root(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "a.limits.toml").write_text(
        '[[corner]]\nname = "tt"\n\n[[spec]]\nname = "power"\nmax = 6\n')
    (tmp_path / "signoff" / "a.toml").write_text(
        'include = "signoff/a.limits.toml"\n\n[[spec]]\nname = "wakeup_mc"\nmax = 20\n')
    corners, specs = datasheet.read_limits(tmp_path / "signoff" / "a.toml", root=tmp_path)
    assert corners == ["tt"]
    assert [spec["name"] for spec in specs] == ["power", "wakeup_mc"]


def test_limits_fail_on_a_missing_include(tmp_path):
    (tmp_path / "a.toml").write_text('include = "signoff/nokit.limits.toml"\n')
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.read_limits(tmp_path / "a.toml", root=tmp_path)
