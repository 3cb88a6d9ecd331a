"""Statistics of the front-end's mismatch samples from `signoff sim ... --samples N` runs.

    python -m horizon_rx.views.montecarlo AC_FOLDER DC_FOLDER HISTOGRAM.png

AC_FOLDER and DC_FOLDER hold one folder per sample (NAME_sample_K, with its
run.sp and run.log), as signoff sim leaves them under spec/ac and spec/dc.
It prints a markdown table of mean, sigma and worst sample of each figure,
the seeds, and draws a histogram of the output DC level.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# figure: (bench, printed name, unit, worst is the least, scale)
FIGURES = {
    "output DC level": ("dc", "vout_mv", "mV", None, 1.0),
    "transimpedance": ("ac", "zt_dbohm", "dBΩ", True, 1.0),
    "bandwidth": ("ac", "bw_ghz", "GHz", True, 1.0),
    "supply current": ("dc", "power_mw", "mA", False, 1 / 1.2),
}


class MonteCarloError(ValueError):
    pass


def samples(folder):
    """sample number -> (seed, {name: value}) of every sample folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MonteCarloError(f"{folder} does not exist")
    found = {}
    for path in folder.iterdir():
        match = re.search(r"_sample_(\d+)$", path.name)
        if not match:
            continue
        deck, log = path / "run.sp", path / "run.log"
        if not deck.is_file() or not log.is_file():
            raise MonteCarloError(f"{path} has no run.sp and run.log")
        seed = re.search(r"^\.option seed=(\d+)", deck.read_text(), re.M)
        if not seed:
            raise MonteCarloError(f"{deck} sets no seed")
        values = {}
        for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log.read_text(), re.M):
            try:
                values[name] = float(value)
            except ValueError:
                raise MonteCarloError(f"{log}: '{value}' is not a number") from None
        found[int(match.group(1))] = (int(seed.group(1)), values)
    if not found:
        raise MonteCarloError(f"{folder} holds no sample")
    return found


def worst(values, least):
    """(sample, value) of the worst sample: the least, the greatest, or for None the
    farthest from the mean."""
    items = sorted(values.items())
    if least is None:
        mean = np.mean([value for _, value in items])
        return max(items, key=lambda item: abs(item[1] - mean))
    return (min if least else max)(items, key=lambda item: item[1])


def statistics(ac, dc):
    benches = {"ac": samples(ac), "dc": samples(dc)}
    rows = {}
    for label, (bench, name, unit, least, scale) in FIGURES.items():
        values = {}
        for sample, (_, printed) in benches[bench].items():
            if name not in printed:
                raise MonteCarloError(f"sample {sample} of the {bench} bench printed no {name}")
            values[sample] = printed[name] * scale
        sample, value = worst(values, least)
        data = np.array(list(values.values()))
        rows[label] = (unit, float(np.mean(data)), float(np.std(data, ddof=1)), sample, value, values)
    seeds = sorted({seed for found in benches.values() for seed, _ in found.values()})
    return rows, seeds


def histogram(values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.hist(list(values), bins=15, color="steelblue", edgecolor="white")
    axes.set_xlabel("output DC level (mV)")
    axes.set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.views.montecarlo")
    parser.add_argument("ac")
    parser.add_argument("dc")
    parser.add_argument("histogram")
    args = parser.parse_args(argv)
    try:
        rows, seeds = statistics(args.ac, args.dc)
    except MonteCarloError as error:
        sys.exit(f"montecarlo: {error}")
    count = len(rows["transimpedance"][5])
    print(f"| Figure ({count} samples) | Mean | Sigma | Worst sample |")
    print("| --- | --- | --- | --- |")
    for label, (unit, mean, sigma, sample, value, _) in rows.items():
        print(f"| {label} | {mean:.4g} {unit} | {sigma:.3g} {unit} | {value:.4g} {unit} (sample {sample}) |")
    print(f"\nseeds {seeds[0]} to {seeds[-1]}, {len(seeds)} in all")
    histogram(rows["output DC level"][5].values(), args.histogram)


if __name__ == "__main__":
    main()
