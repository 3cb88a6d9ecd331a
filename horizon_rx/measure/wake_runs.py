"""Wake-up figure of the front-end over the runs of a wake-up bench.

A bench leaves the operating point of the output and one waveform per run in
its run folder, and each run is measured on its own against that operating
point.  The bench of the specification (form "short") ends its four pulse
runs about 60 ns after pd falls and settles them at the operating point, and
its run from a settled power-down at its own last value.  The same five runs
to 300 ns (form "long") all settle at their last value, as the bench did
before it was cut for CI time.  Either prints each run and the worst of the
five as wake_ns.  The release bench of the mismatch samples (form "release")
has the run from a settled power-down alone, ended 65 ns after pd falls and
settled at the operating point, and prints it as wake_ns too.  The
supply-ramp run (form "ramp") is printed on its own, timed from the middle
of the ramp.  Any missing or unreadable file, or any run that cannot be
measured, fails the whole figure.

    python -m horizon_rx.measure.wake_runs RUN_FOLDER [--form short|long|release|ramp]
"""

import argparse
import math
import re
import sys
from pathlib import Path

from horizon_rx.measure.wake import MeasureError, read_wrdata, wake_ns

OPERATING_POINT = "wake_op.txt"
OFF = "off"
PULSES = ("pulse2", "pulse5", "pulse10", "pulse20")
RUNS = (OFF, *PULSES)
RAMP = "ramp"
RELEASE = "release"
# where each run of each form takes its settled value
FORMS = {
    "short": {OFF: "end"} | dict.fromkeys(PULSES, "op"),
    "long": dict.fromkeys(RUNS, "end"),
    "release": {RELEASE: "op"},
    "ramp": {RAMP: "end"},
}
LINE = re.compile(r"vout_op\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def read_operating_point(path):
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read the operating point {path}: {error}") from None
    match = LINE.fullmatch(lines[0]) if len(lines) == 1 else None
    if not match or not math.isfinite(float(match.group(1))):
        raise MeasureError(f"the operating point {path} is not one line 'vout_op = number'")
    return float(match.group(1))


def run_figures(folder, form="short"):
    """{run: wake-up time in ns} for every run of the form, or MeasureError naming the first run that fails."""
    if form not in FORMS:
        raise MeasureError(f"a wake bench is of the form {', '.join(FORMS)}, not {form!r}")
    folder = Path(folder)
    operating_point = read_operating_point(folder / OPERATING_POINT)
    figures = {}
    for run, settled in FORMS[form].items():
        try:
            figures[run] = wake_ns(*read_wrdata(folder / f"wake_{run}.txt"), operating_point, settled=settled)
        except MeasureError as error:
            raise MeasureError(f"run {run}: {error}") from None
    return figures


def worst(figures):
    """wake_ns: the slowest of the runs of pd."""
    return max(figures.values())


def end_offsets_mv(folder):
    """{run: last output less the operating point, in mV} of the runs of pd."""
    folder = Path(folder)
    operating_point = read_operating_point(folder / OPERATING_POINT)
    offsets = {}
    for run in RUNS:
        try:
            offsets[run] = 1e3 * (read_wrdata(folder / f"wake_{run}.txt")[1][-1] - operating_point)
        except MeasureError as error:
            raise MeasureError(f"run {run}: {error}") from None
    return offsets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.wake_runs",
                                     description="wake-up figures of a run of a wake bench")
    parser.add_argument("run_folder")
    parser.add_argument("--form", choices=FORMS, default="short")
    args = parser.parse_args(argv)
    try:
        figures = run_figures(args.run_folder, args.form)
        offsets = end_offsets_mv(args.run_folder) if args.form == "long" else {}
    except MeasureError as error:
        print(f"wake measurement failed: {error}", file=sys.stderr)
        return 1
    for run, figure in figures.items():
        print(f"wake_{run}_ns = {figure:.4f}")
    for run, offset in offsets.items():
        print(f"wake_{run}_end_mv = {offset:.4f}")
    if args.form != "ramp":
        print(f"wake_ns = {worst(figures):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
