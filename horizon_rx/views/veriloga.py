"""Behavioural Verilog-A model of the front-end, fitted to a signoff run on the extracted netlist.

The transimpedance response is a second-order low-pass fitted to the
extracted netlist's magnitude at tt, followed by a first-order all-pass
that adds the group delay at 1 GHz that the low-pass lacks (the block's
further poles and zeros). The response is
re-simulated from the run's own tt ac deck with a finer sweep. The supply
current in both modes, the output level in both modes, the wake-up time and
an average input noise density (the rms input noise over the square root of
its band) come from the same run's figures at tt.

    python -m horizon_rx.views.veriloga SIGNOFF_RUN OUTPUT_FOLDER [--name RUN_NAME]

SIGNOFF_RUN is signoff's output folder of `signoff run signoff/tia.toml`
(build/signoff/tia). OUTPUT_FOLDER receives tia.va and tia_fit.json.
"""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from ..sizing.simulate import SimulationError, run
from .rows import records

CORNER = "tt_cload_50f_cpd_100f"
SPOT_HZ = 100e6
DELAY_HZ = 1e9
SWEEP = "ac dec 400 10meg 100g"


class ModelError(ValueError):
    pass


# second-order response

def second_order(frequency, f0, q):
    s = 1j * np.asarray(frequency, dtype=float) / f0
    return 1 / (1 + s / q + s * s)


def group_delay(frequency, phase):
    """-dphase/domega by finite differences, phase in radians, unwrapped."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.unwrap(np.asarray(phase, dtype=float))
    return -np.gradient(phase, 2 * np.pi * frequency)


def bandwidth(frequency, magnitude_db, reference_hz=SPOT_HZ):
    """First frequency above reference_hz where the magnitude falls 3 dB under its value there."""
    frequency, magnitude_db = _checked(frequency, magnitude_db)
    level = np.interp(np.log(reference_hz), np.log(frequency), magnitude_db) - 3
    above = np.nonzero((frequency > reference_hz) & (magnitude_db < level))[0]
    if above.size == 0:
        raise ModelError("the response has no -3 dB point above the reference frequency")
    k = above[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = magnitude_db[k - 1], magnitude_db[k]
    return float(np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def fit_magnitude(frequency, magnitude_db):
    """(f0, q) of the second-order low-pass that fits the magnitude, relative to its value at
    100 MHz, in dB by least squares from 100 MHz to where it has fallen 6 dB."""
    frequency, magnitude_db = _checked(frequency, magnitude_db)
    bw = bandwidth(frequency, magnitude_db)
    reference = np.interp(np.log(SPOT_HZ), np.log(frequency), magnitude_db)
    relative = magnitude_db - reference
    beyond = np.nonzero((frequency > bw) & (relative < -6))[0]
    stop = frequency[beyond[0]] if beyond.size else frequency[-1]
    keep = (frequency >= SPOT_HZ) & (frequency <= stop)
    f, target = frequency[keep], relative[keep]

    def residual(x):
        f0, q = math.exp(x[0]), math.exp(x[1])
        model = 20 * np.log10(np.abs(second_order(f, f0, q))) - 20 * np.log10(abs(second_order(SPOT_HZ, f0, q)))
        return model - target

    # coarse grid, then Gauss-Newton steps on log f0 and log q
    starts = [(math.log(bw * ratio), math.log(q)) for q in np.linspace(0.3, 2.0, 35)
              for ratio in np.linspace(0.5, 3.0, 51)]
    x = np.array(min(starts, key=lambda start: float(np.sum(residual(np.array(start)) ** 2))))
    for _ in range(50):
        r = residual(x)
        jacobian = np.empty((r.size, 2))
        for index in range(2):
            step = np.zeros(2)
            step[index] = 1e-6
            jacobian[:, index] = (residual(x + step) - r) / 1e-6
        change = np.linalg.lstsq(jacobian, -r, rcond=None)[0]
        x = x + change
        if np.max(np.abs(change)) < 1e-9:
            break
    return float(math.exp(x[0])), float(math.exp(x[1]))


def all_pass_hz(f0, q, target_delay_s):
    """Corner of the first-order all-pass that brings the group delay at 1 GHz to the target,
    or 0 where the second-order low-pass alone has at least that delay."""
    frequency = np.array([DELAY_HZ * 0.999, DELAY_HZ, DELAY_HZ * 1.001])
    own = float(group_delay(frequency, np.angle(second_order(frequency, f0, q)))[1])
    missing = target_delay_s - own
    if missing <= 1e-15:
        return 0.0
    omega = 2 * math.pi * DELAY_HZ
    if missing * omega >= 1:
        raise ModelError(f"an all-pass cannot add {missing * 1e12:.3g} ps at 1 GHz")
    return (1 + math.sqrt(1 - (missing * omega) ** 2)) / missing / (2 * math.pi)


def model_response(frequency, f0, q, fa):
    response = second_order(frequency, f0, q)
    if fa > 0:
        s = 1j * np.asarray(frequency, dtype=float) / fa
        response = response * (1 - s) / (1 + s)
    return response


def _checked(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.size < 10 or frequency.size != magnitude.size:
        raise ModelError("the response is too short or its columns differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the response holds a value that is not a number, or its frequency does not increase")
    return frequency, magnitude


# figures of the signoff run

def read_response(path):
    """frequency, magnitude in dB and phase in radians from the three wrdata columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or not re.match(r"[-+0-9.]", fields[0]):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path} line {number} is garbled: {line!r}") from None
        if len(values) != 3:
            raise ModelError(f"{path} line {number} has {len(values)} columns, not 3")
        rows.append(tuple(values))
    if not rows:
        raise ModelError(f"{path} holds no response")
    frequency, magnitude, phase = (np.array(column) for column in zip(*rows))
    _checked(frequency, magnitude)
    return frequency, magnitude, phase


def simulate_response(ac_folder, work):
    """Run the tt ac deck again with a finer sweep and write magnitude and phase."""
    ac_folder = Path(ac_folder)
    deck_path = ac_folder / "run.sp"
    if not deck_path.is_file() or not (ac_folder / "cells.spice").is_file():
        raise ModelError(f"{ac_folder} has no run.sp and cells.spice")
    deck = deck_path.read_text()
    start, end = deck.find(".control"), deck.find(".endc")
    if start < 0 or end < 0:
        raise ModelError(f"{deck_path} has no control block")
    control = (f".control\n{SWEEP}\nlet mag = vdb(out)\nlet ph = cph(v(out))\n"
               "set wr_singlescale\noption numdgt=10\nwrdata response.txt mag ph\n")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text((ac_folder / "cells.spice").read_text())
    run(deck[:start] + control + deck[end:], work)
    frequency, magnitude, phase = read_response(work / "response.txt")
    return frequency, magnitude, phase


def read_figures(values_path):
    """The figure of each row at tt on the extracted netlist, from signoff's spec/values.csv."""
    figures = {}
    for row, where, value, unit, netlist in records(values_path, ModelError):
        if where.split()[0] == "tt" and "sample" not in where and netlist == "layout" and value is not None:
            figures[row] = (value, unit)
    needed = {"transimpedance": "dBohm", "bandwidth": "GHz", "noise": "uA", "power": "mW",
              "wakeup": "ns", "pd_current": "uA"}
    for row, unit in needed.items():
        if row not in figures:
            raise ModelError(f"{values_path} has no figure of {row} at tt on the extracted netlist")
        if figures[row][1] != unit:
            raise ModelError(f"{values_path} gives {row} in '{figures[row][1]}', not {unit}")
    return {row: value for row, (value, _) in figures.items()}


def printed(log_path, name):
    """A 'name = value' figure from an ngspice log."""
    path = Path(log_path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M)
    if not found:
        raise ModelError(f"{path} prints no {name}")
    return float(found[-1])


def output_powered_down(wake_off_path):
    """Output level just before pd falls, from the wake bench's powered-down run."""
    path = Path(wake_off_path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise ModelError(f"{path} is not a table of time and output")
    return float(np.interp(49e-9, data[:, 0], data[:, 1]))


# the model

def parameters(run_folder, work, vdd=1.2):
    run_folder = Path(run_folder)
    spec = run_folder / "spec"
    figures = read_figures(spec / "values.csv")
    frequency, magnitude, phase = simulate_response(spec / "ac" / CORNER, Path(work) / "response")
    delay = group_delay(frequency, phase)
    target_bw = bandwidth(frequency, magnitude)
    target_delay = float(np.interp(DELAY_HZ, frequency, delay))
    f0, q = fit_magnitude(frequency, magnitude)
    fa = all_pass_hz(f0, q, target_delay)
    zt_spot = float(np.interp(np.log(SPOT_HZ), np.log(frequency), magnitude))
    zt_ohm = 10 ** (zt_spot / 20) / abs(second_order(SPOT_HZ, f0, q))
    bw_hz = figures["bandwidth"] * 1e9
    found = {
        "zt_ohm": zt_ohm, "f0_hz": f0, "q": q, "fa_hz": fa,
        "in_density": figures["noise"] * 1e-6 / math.sqrt(bw_hz - 1e6),
        "vout_on": printed(spec / "dc" / CORNER / "run.log", "vout_mv") / 1e3,
        "vout_off": output_powered_down(spec / "wake" / CORNER / "wake_off.txt"),
        "idd_on": figures["power"] * 1e-3 / vdd,
        "idd_off": figures["pd_current"] * 1e-6,
        "wake_s": figures["wakeup"] * 1e-9,
        "targets": {"zt_dbohm": zt_spot, "bw_ghz": target_bw / 1e9, "delay_ps": target_delay * 1e12,
                    "idd_on_ma": figures["power"] / vdd, "idd_off_ua": figures["pd_current"],
                    "wake_ns": figures["wakeup"], "noise_ua": figures["noise"]},
    }
    step = abs(found["vout_on"] - found["vout_off"])
    if step <= 0.01 * abs(found["vout_on"]):
        raise ModelError("the output does not move when the block powers up, so no wake-up time constant fits")
    found["tau_s"] = found["wake_s"] / math.log(step / (0.01 * abs(found["vout_on"])))
    return found


TEMPLATE = """// Generated by horizon_rx.views.veriloga from {run}; do not edit.
// A behavioural model of the front-end tia at tt: a second-order transimpedance
// fitted to the extracted netlist's magnitude, an all-pass that adds its group
// delay at 1 GHz, an input noise current, the supply current in both modes and
// the wake-up delay.
// The input is a 1 ohm sense resistor and the output a stiff source, so the
// 100 fF photodiode and the 50 fF load of a testbench add nothing to the fit.
`include "disciplines.vams"
`include "constants.vams"

module tia(in, out, pd, vdd, vss);
    inout in, out, pd, vdd, vss;
    electrical in, out, pd, vdd, vss, x1, x2, x3, xw;

    parameter real zt = {zt_ohm:.6g};
    parameter real f0 = {f0_hz:.6g};
    parameter real q = {q:.6g};
    parameter real fa = {fa_hz:.6g};
    parameter real in_density = {in_density:.6g};
    parameter real rin = 1.0;
    parameter real vout_on = {vout_on:.6g};
    parameter real vout_off = {vout_off:.6g};
    parameter real idd_on = {idd_on:.6g};
    parameter real idd_off = {idd_off:.6g};
    parameter real wake = {wake_s:.6g};
    // an exponential from the powered-down level enters the 1 % band at the wake-up time
    parameter real tau = {tau_s:.6g};

    real w0, wa, iin, on;

    analog begin
        w0 = 2 * `M_PI * f0;
        wa = 2 * `M_PI * fa;

        // powered up when pd is low, the output moving to its level with the time constant tau
        I(xw) <+ ddt(V(xw)) * tau - (0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / 0.02)) - V(xw));
        on = V(xw);

        // input current through the sense resistor, with the input noise beside it
        I(in, vss) <+ V(in, vss) / rin;
        I(in, vss) <+ white_noise(in_density * in_density, "input");
        iin = V(in, vss) / rin;

        // second-order low-pass in time normalised to 1 / w0
        I(x1) <+ ddt(V(x1)) / w0 - V(x2);
        I(x2) <+ ddt(V(x2)) / w0 - (zt * iin - V(x1) - V(x2) / q);

        // all-pass as twice a first-order low-pass less its input
        I(x3) <+ ddt(V(x3)) / wa - (V(x1) - V(x3));

        V(out, vss) <+ vout_off + on * (vout_on - vout_off + 2 * V(x3) - V(x1));
        I(vdd, vss) <+ idd_off + on * (idd_on - idd_off);
    end
endmodule
"""


def compile_model(source, folder):
    """Compile a Verilog-A file with OpenVAF into `folder` and return the .osdi path."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH, so the Verilog-A model cannot be compiled")
    source, folder = Path(source), Path(folder)
    if not source.is_file():
        raise ModelError(f"{source} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / (source.stem + ".osdi")
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if done.returncode or not target.is_file():
        raise ModelError(f"openvaf could not compile {source.name}:\n{done.stdout}{done.stderr}")
    return target


def write(run_folder, output, name, work):
    found = parameters(run_folder, work)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "tia.va").write_text(TEMPLATE.format(run=name, **found))
    record = {"run": name, **{key: value for key, value in found.items()}}
    (output / "tia_fit.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.views.veriloga")
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("--name", default="signoff run signoff/tia.toml")
    parser.add_argument("--work", default="build/veriloga")
    args = parser.parse_args(argv)
    try:
        found = write(args.run_folder, args.output, args.name, args.work)
    except (ModelError, SimulationError) as error:
        sys.exit(f"veriloga: {error}")
    for key, value in found.items():
        if key != "targets":
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
