"""The front-end's rows at the interconnect corners, as signoff's figures moved by the wiring.

Signoff extracts the wiring at the kit's typical values at every corner. This
check extracts the layout with the project's own flow at the typical variant and
at the variant of each case, runs signoff's deck of that corner on both netlists,
and reports signoff's figure plus the difference between the two runs against the
row's limit. A missed row is printed and listed, and only a run that cannot
measure fails.

    python -m horizon_rx.measure.interconnect SIGNOFF_CELL_FOLDER OUTPUT_FOLDER [--gds build/gds/tia.gds]
        [--limits signoff/tia.limits.toml] [--cuts metal|fixed] [--case CORNER:VARIANT:TEMPERATURE ...] [--jobs 2]
"""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..sizing.devices import SimulationError, SizingError
from ..sizing.simulate import run
from ..views.rows import RowsError, read_limits, read_values
from .rc_extraction import CUTS, REFERENCE_TEMPERATURE, ExtractionError, extract

LOADS = "cload_50f_cpd_100f"
ROWS = ("transimpedance", "bandwidth", "noise", "power")
RUN_TIMEOUT = 1800


@dataclass(frozen=True)
class Case:
    corner: str
    variant: str
    temperature: float

    @property
    def label(self):
        return f"{self.variant} {self.temperature:g} C"


TYPICAL = ("typical", REFERENCE_TEMPERATURE)

# The high variant's wiring is taken at 85 C at both slow corners, a bound at
# ss_cold. ff_hot's die is at 85 C, and the low variant's values hold at 27 C,
# so its wiring is scaled to 85 C as well.
CASES = (
    Case("ss_hot", "hrhc", 85.0),
    Case("ss_cold", "hrhc", 85.0),
    Case("ff_hot", "lrlc", 85.0),
)


class InterconnectError(ValueError):
    pass


def parse_case(text):
    """A case written CORNER:VARIANT:TEMPERATURE, such as ff_hot:lrlc:27."""
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise InterconnectError(f"a case is CORNER:VARIANT:TEMPERATURE, not {text!r}")
    try:
        temperature = float(parts[2])
    except ValueError:
        raise InterconnectError(f"the temperature of case {text!r} is not a number") from None
    return Case(parts[0], parts[1], temperature)


# figures

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InterconnectError(f"{what} is {value!r}, not a number")
    return float(value)


def moved(signoff, typical, variant):
    """signoff's figure plus the own flow's change from the typical variant to the variant."""
    return (number(signoff, "signoff's figure") + number(variant, "the variant's figure")
            - number(typical, "the typical variant's figure"))


def bounds(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        raise InterconnectError(f"row {spec.get('name', '?')} has no limit")
    return low, high


def status(value, spec):
    low, high = bounds(spec)
    value = number(value, f"the figure of row {spec.get('name', '?')}")
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def worst(figures, spec):
    """(case, value) of the worst of [(case, value)]: the least against a lower limit, the
    greatest against an upper one."""
    low, high = bounds(spec)
    if low is not None and high is not None:
        raise InterconnectError(f"row {spec['name']} has two limits, so no single worst")
    if not figures:
        raise InterconnectError(f"row {spec['name']} has no figure")
    for _, value in figures:
        number(value, f"a figure of row {spec['name']}")
    pick = min if low is not None else max
    return pick(figures, key=lambda figure: figure[1])


def limit_text(spec):
    low, high = bounds(spec)
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return " and ".join(parts)


# inputs

def rows_of(limits, names=ROWS):
    """{row: (spec, bench, figure)} of the rows named, from the limits file."""
    try:
        _, specs = read_limits(limits)
    except RowsError as error:
        raise InterconnectError(str(error)) from None
    found = {}
    for name in names:
        if name not in specs:
            raise InterconnectError(f"{limits} has no row {name}")
        bench, _, figure = specs[name].get("figure", "").partition(".")
        if not bench or not figure:
            raise InterconnectError(f"row {name} names no bench and figure")
        bounds(specs[name])
        found[name] = (specs[name], bench, figure)
    return found


def signoff_figures(cell_folder, rows, corners):
    """{(row, corner): value} of signoff's run on the extracted netlist."""
    try:
        values = read_values(Path(cell_folder) / "spec" / "values.csv")
    except RowsError as error:
        raise InterconnectError(f"signoff's figures: {error}") from None
    found = {}
    for row in rows:
        for corner in corners:
            value = values.get((row, corner, None, "layout"), (None, None))[0]
            if value is None:
                raise InterconnectError(f"signoff's run has no figure of row {row} at {corner} on the layout")
            found[row, corner] = value
    return found


def deck(cell_folder, bench, corner):
    path = Path(cell_folder) / "spec" / bench / f"{corner}_{LOADS}" / "run.sp"
    if not path.is_file():
        raise InterconnectError(f"signoff's run has no deck {path}")
    text = path.read_text()
    if ".include cells.spice" not in text.lower():
        raise InterconnectError(f"{path} does not include cells.spice")
    return text


# runs

def run_deck(text, netlist, folder, bench, expect):
    """Figures of one deck of signoff's with `netlist` as its cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{netlist}")
    start = time.monotonic()
    try:
        figures = run(text, folder, expect=expect, timeout=RUN_TIMEOUT)
    except (SimulationError, SizingError) as error:
        raise InterconnectError(str(error)) from None
    return {name: figures[name] for name in expect}, time.monotonic() - start


def check(cell_folder, output, gds, limits, cases=CASES, cuts="metal", jobs=2):
    """Every row at every case, with the extractions' counts and the time spent."""
    output = Path(output)
    rows = rows_of(limits)
    corners = sorted({case.corner for case in cases})
    signoff = signoff_figures(cell_folder, rows, corners)
    benches = {}
    for name, (_, bench, figure) in rows.items():
        benches.setdefault(bench, []).append(figure)
    decks = {(bench, corner): deck(cell_folder, bench, corner) for bench in benches for corner in corners}

    netlists, extractions = {}, {}
    for variant, temperature in [TYPICAL] + sorted({(case.variant, case.temperature) for case in cases}):
        label = f"{variant}_{temperature:g}C"
        try:
            found = extract(gds, output / label, variant, temperature, cuts)
        except ExtractionError as error:
            raise InterconnectError(f"extraction at {variant}, {temperature:g} C: {error}") from None
        netlists[variant, temperature] = found.text
        extractions[variant, temperature] = found

    runs = list(dict.fromkeys((netlist, case.corner, bench) for case in cases
                              for netlist in (TYPICAL, (case.variant, case.temperature)) for bench in benches))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run_deck, decks[key[2], key[1]], netlists[key[0]],
                                    output / f"{key[0][0]}_{key[0][1]:g}C" / key[2] / key[1], key[2],
                                    tuple(benches[key[2]]))
                   for key in runs}
        results = {key: future.result() for key, future in futures.items()}

    table = []
    for case in cases:
        variant = (case.variant, case.temperature)
        for name, (spec, bench, figure) in rows.items():
            typical = results[TYPICAL, case.corner, bench][0][figure]
            moved_to = results[variant, case.corner, bench][0][figure]
            estimate = moved(signoff[name, case.corner], typical, moved_to)
            table.append((name, case, signoff[name, case.corner], typical, moved_to, estimate,
                          status(estimate, spec)))
    seconds = {key: result[1] for key, result in results.items()}
    return rows, table, extractions, seconds


def report(rows, table, extractions, seconds, jobs):
    lines = ["Interconnect corners of tia: signoff's figure plus the own flow's change from the typical "
             "variant at 27 C to the case's variant", ""]
    head = (f"{'row':<15} {'corner':<8} {'variant':<11} {'signoff':>9} {'own typ':>9} {'own var':>9} "
            f"{'change':>8} {'estimate':>9} {'unit':<6} {'limit':<12} status")
    lines += [head, "-" * len(head)]
    for name, case, signoff, typical, variant, estimate, verdict in table:
        unit = rows[name][0].get("unit", "")
        lines.append(f"{name:<15} {case.corner:<8} {case.label:<11} {signoff:>9.4g} {typical:>9.4g} "
                     f"{variant:>9.4g} {variant - typical:>+8.3g} {estimate:>9.4g} {unit:<6} "
                     f"{limit_text(rows[name][0]):<12} {verdict}")
    lines.append("")
    for name, (spec, _, _) in rows.items():
        case, value = worst([(entry[1], entry[5]) for entry in table if entry[0] == name], spec)
        lines.append(f"worst {name}: {value:.4g} {spec.get('unit', '')} at {case.corner} ({case.label}), "
                     f"{status(value, spec)}")
    missed = [f"{name} at {case.corner} ({case.label})" for name, case, *_, verdict in table if verdict == "missed"]
    lines.append("missed: " + (", ".join(missed) if missed else "none"))
    lines.append("")
    for (variant, temperature), found in extractions.items():
        lines.append(f"extraction {variant} {temperature:g} C: {found.resistors} resistors, {found.capacitors} "
                     f"capacitors, Magic {found.magic_seconds:.1f} s, reduction {found.reduction_seconds:.1f} s")
    total = sum(seconds.values())
    lines.append(f"ngspice: {len(seconds)} runs, {total / 60:.1f} core-minutes on {jobs} workers")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.interconnect",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("cell_folder", help="signoff's run folder of the front-end, holding spec/")
    parser.add_argument("output")
    parser.add_argument("--gds", default="build/gds/tia.gds")
    parser.add_argument("--limits", default="signoff/tia.limits.toml")
    parser.add_argument("--cuts", default="metal", choices=list(CUTS))
    parser.add_argument("--case", action="append", dest="cases", metavar="CORNER:VARIANT:TEMPERATURE",
                        help="in place of the three cases, for instance ff_hot:lrlc:27; may be repeated")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        cases = tuple(parse_case(text) for text in args.cases) if args.cases else CASES
        rows, table, extractions, seconds = check(args.cell_folder, args.output, args.gds, args.limits,
                                                  cases, args.cuts, args.jobs)
    except InterconnectError as error:
        print(f"interconnect: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(rows, table, extractions, seconds, args.jobs))
    print(f"whole check: {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
