from pathlib import Path

import pytest

from horizon_rx.views.rows import RowsError, main, read_limits, read_values, table

CASES = Path(__file__).parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + text)
    return path


def test_rows_at_every_corner_on_both_netlists(tmp_path):
    corners, specs = read_limits(CASES / "rows_limits.toml")
    found = read_values(values(tmp_path, "bandwidth,tt cload=50f,8.1,GHz,layout\n"
                                         "bandwidth,ss_hot cload=50f,7.03,GHz,layout\n"
                                         "bandwidth,ss_hot cload=50f,7.9,GHz,schematic\n"
                                         "vout_spread,tt cload=50f,5.5,mV,layout\n"))
    text = table(corners, specs, found)
    assert "| bandwidth | at least 7 GHz | schematic |  | 7.9 |" in text
    assert "| bandwidth | at least 7 GHz | extracted | 8.1 | 7.03 |" in text
    assert "| vout_spread | at most 15 mV | extracted | 5.5 |  |" in text
    assert "power" not in text


@pytest.mark.parametrize("order", [(7.5, 7.2), (7.2, 7.5)])
def test_least_sample_of_a_lower_bound(tmp_path, order):
    corners, specs = read_limits(CASES / "rows_limits.toml")
    lines = "".join(f"bandwidth_mc,tt cload=50f sample {index + 1},{value},GHz,layout\n" for index, value in enumerate(order))
    text = table(corners, specs, read_values(values(tmp_path, lines)))
    assert "| 7.2 (worst of 2) |" in text


@pytest.mark.parametrize("order", [(5.1, 5.6), (5.6, 5.1)])
def test_greatest_sample_of_an_upper_bound(tmp_path, order):
    corners, specs = read_limits(CASES / "rows_limits.toml")
    lines = "".join(f"power,tt sample {index + 1},{value},mW,layout\n" for index, value in enumerate(order))
    text = table(corners, specs, read_values(values(tmp_path, lines)))
    assert "| 5.6 (worst of 2) |" in text


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(RowsError, match="does not exist"):
        read_values(tmp_path / "absent.csv")


@pytest.mark.parametrize("text, message", [
    ("bandwidth,tt,8.1,GHz\n", "has 4 fields"),
    ("bandwidth,tt,fast,GHz,layout\n", "not a number"),
    ("bandwidth,tt,8.1,GHz,drawn\n", "unknown netlist"),
    ("bandwidth,tt sample,8.1,GHz,layout\n", "no sample number"),
    ("", "holds no figure"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(RowsError, match=message):
        read_values(values(tmp_path, text))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nbandwidth,8\n")
    with pytest.raises(RowsError, match="columns"):
        read_values(path)


def test_command_fails_on_a_missing_limits_file(tmp_path):
    with pytest.raises(SystemExit, match="does not exist"):
        main([str(tmp_path / "absent.toml"), str(values(tmp_path, "bandwidth,tt,8,GHz,layout\n"))])
