"""Wake-up figure of the front-end over the five runs of its wake-up bench.

The bench leaves the operating point of the output and one waveform per run
in its run folder.  Each run is measured on its own against that operating
point, and the figure is the worst of the five runs of the specification.
A sixth run ramps the supply up with pd low and is printed on its own, timed
from the middle of the ramp.  Any missing or unreadable file, or any run
that cannot be measured, fails the whole figure.

    python -m horizon_rx.measure.wake_runs RUN_FOLDER
"""

import math
import re
import sys
from pathlib import Path

from horizon_rx.measure.wake import MeasureError, read_wrdata, wake_ns

OPERATING_POINT = "wake_op.txt"
RUNS = ("off", "pulse2", "pulse5", "pulse10", "pulse20")
RAMP = "ramp"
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


def run_figures(folder):
    """{run: wake-up time in ns} for every run, or MeasureError naming the first run that fails."""
    folder = Path(folder)
    operating_point = read_operating_point(folder / OPERATING_POINT)
    figures = {}
    for run in (*RUNS, RAMP):
        try:
            figures[run] = wake_ns(*read_wrdata(folder / f"wake_{run}.txt"), operating_point)
        except MeasureError as error:
            raise MeasureError(f"run {run}: {error}") from None
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not argv[0]:
        raise SystemExit(__doc__)
    try:
        figures = run_figures(argv[0])
    except MeasureError as error:
        print(f"wake measurement failed: {error}", file=sys.stderr)
        return 1
    for run, figure in figures.items():
        print(f"wake_{run}_ns = {figure:.4f}")
    print(f"wake_ns = {max(figures[run] for run in RUNS):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
