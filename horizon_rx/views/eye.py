"""Eye diagrams of the front-end at tt and at its slowest corner, from the runs of a signoff run's eye bench.

The noisy run's second pattern period is folded over two unit intervals
centred on the noiseless run's best sampling instant.  The slowest corner is
the one with the least bandwidth in the run's values, or the one given with --slowest.

    python -m horizon_rx.views.eye SIGNOFF_RUN OUTPUT_FOLDER [--slowest CORNER]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from ..measure.eye import (CLEAN, NOISY, UNIT_INTERVAL, MeasureError, measure, prbs7, read_wrdata,
                           second_period)
from .datasheet import DatasheetError, read_values

POINTS = 201


def corner_folder(run_folder, corner):
    folders = [path for path in (Path(run_folder) / "spec" / "eye").glob(f"{corner}_cload_*")
               if path.is_dir() and "sample" not in path.name]
    if len(folders) != 1:
        raise DatasheetError(f"{run_folder} holds {len(folders)} eye runs at {corner}, not one")
    return folders[0]


def slowest_corner(run_folder):
    """Corner of the least bandwidth among the run's values."""
    values = read_values(Path(run_folder) / "spec" / "values.csv")
    if "bandwidth" not in values:
        raise DatasheetError(f"{run_folder} has no bandwidth figure to find the slowest corner by, so name it")
    where, _, _ = min(values["bandwidth"], key=lambda found: found[1])
    return where.split()[0]


def folded(trace, instant, unit_interval=UNIT_INTERVAL):
    """Each bit of the second period over two unit intervals around the instant, in ps and mV."""
    time, value = trace
    indices, _ = second_period(prbs7())
    offsets = np.linspace(-unit_interval, unit_interval, POINTS)
    instants = indices[:, None] * unit_interval + instant + offsets[None, :]
    return 1e12 * offsets, 1e3 * np.interp(instants, time, value)


def plot(folder, corner, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    clean, noisy = read_wrdata(folder / CLEAN), read_wrdata(folder / NOISY)
    figures = measure(clean, noisy)
    offsets, segments = folded(noisy, 1e-12 * figures["sample_ps"])
    figure, axes = plt.subplots(figsize=(5, 3.5))
    axes.plot(offsets, segments.T, color="tab:blue", linewidth=0.6, alpha=0.25)
    axes.axvline(figures["noisy_sample_ps"] - figures["sample_ps"], color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("time from the noiseless best sampling instant (ps)")
    axes.set_ylabel("out (mV)")
    axes.set_title(f"{corner}: eye height {figures['height_pct']:.1f} % of the noiseless swing", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.views.eye")
    parser.add_argument("run_folder")
    parser.add_argument("output_folder")
    parser.add_argument("--slowest", help="the slowest corner, when the run has no bandwidth figures")
    args = parser.parse_args(argv)
    try:
        slowest = args.slowest or slowest_corner(args.run_folder)
        output = Path(args.output_folder)
        output.mkdir(parents=True, exist_ok=True)
        for corner in dict.fromkeys(("tt", slowest)):
            plot(corner_folder(args.run_folder, corner), corner, output / f"eye_{corner}.png")
    except (DatasheetError, MeasureError) as error:
        sys.exit(f"eye picture: {error}")


if __name__ == "__main__":
    main()
