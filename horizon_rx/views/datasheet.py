"""Datasheet of the front-end, generated from one signoff run on the extracted netlist.

The rows come from the run's spec/values.csv (every corner and sample) and
its spec/table.md (each row's wording and status), the rows and limits from
the signoff configuration and the limits file that it includes. The plots
are made by running the run's own decks again at each corner with a finer
sweep (ac), with the spectrum written out (noise), or from the waveforms the
run left (wake).

    python -m horizon_rx.views.datasheet SIGNOFF_RUN CONFIGURATION OUTPUT.md --name RUN_NAME
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from ..blocks.tia import PORTS
from ..sizing.simulate import SimulationError, run
from .rows import records
from .veriloga import ModelError, group_delay, simulate_response

DIRECTIONS = {"in": ("input", "photodiode current, DC-coupled"),
              "out": ("output", "single-ended output voltage, drives 50 fF"),
              "pd": ("input", "power-down, asserted high, CMOS levels"),
              "vdd": ("supply", "1.2 V"),
              "vss": ("supply", "ground and substrate")}


class DatasheetError(ValueError):
    pass


def read_limits(path, root="."):
    """Corners and rows of a signoff configuration, those of the files it includes first,
    as signoff lists them; an included path is taken from the project's root."""
    corners, specs, seen = [], [], set()

    def load(path):
        if not path.is_file():
            raise DatasheetError(f"{path} does not exist")
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(Path(root) / name)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        specs.extend(data.get("spec", []))

    load(Path(path))
    if not corners or not specs:
        raise DatasheetError(f"{path} lists no corner or no row")
    return corners, specs


def read_values(path):
    """row -> [(where, value, unit)] of the extracted netlist."""
    values = {}
    for row, where, value, unit, netlist in records(path, DatasheetError):
        if netlist != "layout" or value is None:
            continue
        if not unit:
            raise DatasheetError(f"{path} gives {row} at {where} without its unit")
        values.setdefault(row, []).append((where, value, unit))
    return values


def read_table(path):
    """Wording and status of each row, in the order of the table."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path} is not signoff's table of rows")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise DatasheetError(f"{path} has a row of {len(cells)} cells, not 8: {line!r}")
        rows.append((cells[0], cells[7]))
    return rows


def worst(spec, found):
    """(where, value) of the worst figure of a row: the least under a lower bound, the
    greatest under an upper bound."""
    if not found:
        raise DatasheetError(f"row {spec['name']} has no figure")
    if "min" in spec and "max" not in spec:
        return min(((where, value) for where, value, _ in found), key=lambda item: item[1])
    if "max" in spec and "min" not in spec:
        return max(((where, value) for where, value, _ in found), key=lambda item: item[1])
    raise DatasheetError(f"row {spec['name']} has no single bound")


def margin(spec, value):
    limit = spec["min"] if "min" in spec else spec["max"]
    room = value - limit if "min" in spec else limit - value
    return room, 100 * room / abs(limit)


def rows_table(specs, values, table, name):
    if len(table) != len(specs):
        raise DatasheetError(f"the run's table has {len(table)} rows and the specification {len(specs)}")
    lines = ["| Row | Figure | Limit | Worst | Where | Margin | Status |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        # the table names a row by its words, which signoff escapes where they hold a bar
        found = [(about, status) for about, status in table if about.replace("\\|", "|") == spec.get("about")]
        if len(found) != 1:
            raise DatasheetError(f"the run's table has {len(found)} rows that read as the row {spec['name']}")
        about, status = found[0]
        limit = " ".join(f"{'at least' if key == 'min' else 'at most'} {spec[key]:g}" for key in ("min", "max") if key in spec)
        unit = spec.get("unit", "")
        if spec["name"] not in values:
            if spec.get("stretch"):
                lines.append(f"| {spec['name']} | {about} | {limit} {unit} | | | | {status} |")
                continue
            raise DatasheetError(f"the run has no figure of the row {spec['name']}")
        where, value = worst(spec, values[spec["name"]])
        room, share = margin(spec, value)
        lines.append(f"| {spec['name']} | {about} | {limit} {unit} | {value:.4g} {unit} | {where} | "
                     f"{room:+.3g} {unit} ({share:+.0f} %) | {status} |")
    return "\n".join(lines) + f"\n\nFigures from {name}.\n"


# plots

def _corner_folders(bench_folder):
    folders = sorted(path for path in Path(bench_folder).iterdir()
                     if path.is_dir() and "sample" not in path.name)
    if not folders:
        raise DatasheetError(f"{bench_folder} holds no corner")
    return folders


def plot_response(run_folder, output, work):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for folder in _corner_folders(Path(run_folder) / "spec" / "ac"):
        corner = folder.name.split("_cload")[0]
        frequency, magnitude, phase = simulate_response(folder, Path(work) / "ac" / corner)
        keep = (frequency >= 1e8) & (frequency <= 30e9)
        upper.semilogx(frequency[keep] / 1e9, magnitude[keep], label=corner)
        lower.semilogx(frequency[keep] / 1e9, group_delay(frequency, phase)[keep] * 1e12, label=corner)
    upper.set_ylabel("transimpedance (dBohm)")
    lower.set_ylabel("group delay (ps)")
    lower.set_xlabel("frequency (GHz)")
    upper.grid(True, which="both", alpha=0.3)
    lower.grid(True, which="both", alpha=0.3)
    upper.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_noise(run_folder, output, work):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(run_folder) / "spec" / "noise" / "tt_cload_50f_cpd_100f"
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else None
    if deck is None or not (folder / "cells.spice").is_file():
        raise DatasheetError(f"{folder} has no run.sp and cells.spice")
    start, end = deck.find(".control"), deck.find(".endc")
    control = (".control\nnoise v(out) Iin dec 100 1meg 30g\nsetplot noise1\n"
               "set wr_singlescale\noption numdgt=10\nwrdata spectrum.txt inoise_spectrum\n")
    work = Path(work) / "noise"
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text((folder / "cells.spice").read_text())
    run(deck[:start] + control + deck[end:], work)
    data = np.loadtxt(work / "spectrum.txt")
    figure, axes = plt.subplots(figsize=(7, 3.5))
    axes.semilogx(data[:, 0] / 1e9, data[:, 1] * 1e12)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("input noise (pA/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_wake(run_folder, corners, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.5))
    for corner in corners:
        path = Path(run_folder) / "spec" / "wake" / f"{corner}_cload_50f_cpd_100f" / "wake_off.txt"
        if not path.is_file():
            raise DatasheetError(f"{path} does not exist")
        data = np.loadtxt(path)
        axes.plot(data[:, 0] * 1e9, data[:, 1], label=f"out, {corner}")
    axes.plot(data[:, 0] * 1e9, data[:, 3], color="grey", linewidth=0.8, label="pd")
    axes.set_xlim(40, 120)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def mismatch_wake(values, limit_ns):
    """The sentence on the wake-up over the mismatch samples of the row wakeup_mc."""
    found = [value for _, value, _ in values.get("wakeup_mc", [])]
    if not found:
        raise DatasheetError("the run has no wake-up under mismatch (row wakeup_mc)")
    over = sum(value > limit_ns for value in found)
    span = f"{min(found):.1f} ns to {max(found):.1f} ns"
    if over:
        return (f"Under mismatch the wake-up fails its row in {over} of the {len(found)} samples at tt, "
                f"which take {span}.")
    return f"Under mismatch the wake-up holds its row in all {len(found)} samples at tt, which take {span}."


# the document

def generate(run_folder, limits, output, name, work, plots=True):
    run_folder, output = Path(run_folder), Path(output)
    corners, specs = read_limits(limits)
    values = read_values(run_folder / "spec" / "values.csv")
    table = read_table(run_folder / "spec" / "table.md")
    rows = rows_table(specs, values, table, name)
    wake_spec = next(spec for spec in specs if spec["name"] == "wakeup")
    slowest = worst(wake_spec, values["wakeup"])[0].split()[0]
    pictures = output.parent / "datasheet"
    if plots:
        pictures.mkdir(parents=True, exist_ok=True)
        plot_response(run_folder, pictures / "response.png", work)
        plot_noise(run_folder, pictures / "noise.png", work)
        plot_wake(run_folder, sorted({"tt", slowest}), pictures / "wake.png")
    spread = {row: values[row][0][1] for row in ("vout_dc_spread", "transimpedance_spread") if row in values}
    mismatch_spec = next((spec for spec in specs if spec["name"] == "wakeup_mc"), None)
    if mismatch_spec is None:
        raise DatasheetError(f"{limits} has no row wakeup_mc, the wake-up under mismatch")
    wake_samples = mismatch_wake(values, mismatch_spec["max"])
    eyes = "".join(f"![Eye at 10 Gb/s, {path.stem[4:]}](datasheet/{path.name})\n\n"
                   for path in sorted(pictures.glob("eye_*.png")))
    if eyes:
        eyes = "## Eye at 10 Gb/s\n\nThe second PRBS7 period with the input noise, folded over two bits.\n\n" + eyes
    ports = "\n".join(f"| `{port}` | {DIRECTIONS[port][0]} | {DIRECTIONS[port][1]} |" for port in PORTS)
    text = f"""# Receiver front-end tia

Generated by `python -m horizon_rx.views.datasheet` from {name}; do not edit.

The front-end turns a photodiode current into a voltage for a duty-cycled
optical link, in the 1.2 V CMOS devices of IHP SG13G2. It is a shunt-feedback
inverter with an AC-coupled PMOS gate, a degenerated post-amplifier and an
NMOS follower, with a power-down pin and a bias path that wakes within the
wake-up row. Every figure below is measured on the netlist extracted from
the layout with the wiring's resistance and capacitance, with 100 fF from
`in` and 50 fF from `out` to `vss`.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
{ports}

## Rows at the worst corner

The margin is the distance from the worst figure to the limit, positive
where the row holds. Stretch rows gate nothing.

{rows}
Over 30 mismatch samples at tt, the output DC level has a sigma of
{spread.get('vout_dc_spread', math.nan):.3g} mV and the transimpedance a sigma of
{spread.get('transimpedance_spread', math.nan):.3g} dB. {wake_samples}

## Response

![Transimpedance and group delay at every corner](datasheet/response.png)

## Input noise at tt

![Input-referred noise current density at tt](datasheet/noise.png)

## Wake-up from power-down

The output after `pd` falls at 50 ns, at tt and at the slowest corner ({slowest}).

![Wake-up transient](datasheet/wake.png)

{eyes}## Layout

![Floorplan](tia_floorplan.png)
"""
    output.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.views.datasheet")
    parser.add_argument("run_folder")
    parser.add_argument("limits")
    parser.add_argument("output")
    parser.add_argument("--name", required=True)
    parser.add_argument("--work", default="build/datasheet")
    args = parser.parse_args(argv)
    try:
        generate(args.run_folder, args.limits, args.output, args.name, args.work)
    except (DatasheetError, ModelError, SimulationError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
