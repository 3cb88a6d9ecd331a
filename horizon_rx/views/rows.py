"""Markdown table of every row at every corner, on the schematic and after extraction.

    python -m horizon_rx.views.rows LIMITS VALUES [VALUES ...]

LIMITS is the specification's limits file, VALUES are signoff's
spec/values.csv files of the runs to show. A row measured over mismatch
samples shows its worst sample, or its statistic where it has one.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = {"schematic": "schematic", "layout": "extracted"}


class RowsError(ValueError):
    pass


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RowsError(f"{path} cannot be read: {error}") from None
    corners = [corner["name"] for corner in data.get("corner", [])]
    specs = {spec["name"]: spec for spec in data.get("spec", [])}
    if not corners or not specs:
        raise RowsError(f"{path} lists no corner or no row")
    return corners, specs


def records(path, error=RowsError):
    """Every line of signoff's spec/values.csv as (row, where, value or None, unit, netlist);
    `error` is raised for a missing file, a wrong header, or a garbled line."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} does not exist")
    found = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise error(f"{path} does not start with the columns {', '.join(COLUMNS)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise error(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
            row, where, value, unit, netlist = fields
            if netlist not in NETLISTS:
                raise error(f"{path} line {number}: unknown netlist '{netlist}'")
            if not where.split():
                raise error(f"{path} line {number} names no corner")
            try:
                number_value = float(value) if value else None
            except ValueError:
                raise error(f"{path} line {number}: '{value}' is not a number") from None
            found.append((row, where, number_value, unit, netlist))
    return found


def read_values(path):
    """(row, corner, sample or None, netlist) -> (value, unit)."""
    values = {}
    for row, where, value, unit, netlist in records(path):
        words = where.split()
        sample = None
        if "sample" in words:
            index = words.index("sample")
            try:
                sample = int(words[index + 1])
            except (IndexError, ValueError):
                raise RowsError(f"{path}: no sample number in '{where}'") from None
        values[(row, words[0], sample, netlist)] = (value, unit)
    if not values:
        raise RowsError(f"{path} holds no figure")
    return values


def worst(values, spec):
    """The worst of several figures for a row with a lower or an upper bound."""
    if "min" in spec and "max" not in spec:
        return min(values)
    if "max" in spec and "min" not in spec:
        return max(values)
    raise RowsError(f"row {spec['name']} has no single bound to judge a worst figure by")


def table(corners, specs, values):
    netlists = [netlist for netlist in NETLISTS if any(key[3] == netlist for key in values)]
    header = ["Row", "Limit", "Netlist"] + corners
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name, spec in specs.items():
        limit = " ".join(f"{'at least' if key == 'min' else 'at most'} {spec[key]:g}" for key in ("min", "max") if key in spec)
        unit = spec.get("unit", "")
        statistic = spec.get("statistic")
        for netlist in netlists:
            cells = []
            for corner in corners:
                found = [(value, sample) for (row, where, sample, kind), (value, _) in values.items()
                         if row == name and where == corner and kind == netlist and value is not None]
                if not found:
                    cells.append("")
                elif statistic or all(sample is None for _, sample in found):
                    cells.append(f"{found[0][0]:.4g}")
                else:
                    figure = worst([value for value, _ in found], spec)
                    cells.append(f"{figure:.4g} (worst of {len(found)})")
            if any(cells):
                lines.append(f"| {name} | {limit} {unit} | {NETLISTS[netlist]} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.views.rows")
    parser.add_argument("limits")
    parser.add_argument("values", nargs="+")
    args = parser.parse_args(argv)
    try:
        corners, specs = read_limits(args.limits)
        values = {}
        for path in args.values:
            values.update(read_values(path))
        sys.stdout.write(table(corners, specs, values))
    except RowsError as error:
        sys.exit(f"rows: {error}")


if __name__ == "__main__":
    main()
