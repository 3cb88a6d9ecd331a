"""Bandwidth sensitivity of each signal net to its wiring capacitance and resistance.

One corner of signoff's ac bench on the extracted netlist is run again with
one net's wiring scaled: its capacitors by 1 - DELTA and 1 + DELTA, which
gives GHz per fF by the central difference, and its resistors shorted and
doubled, which gives GHz per ohm of the net's worst kept path. The
capacitance runs are repeated with every wiring resistor shorted, which
stands for the capacitance-only netlist that the plan's budget is set on.
The budget of wiring capacitance is split so that every net keeps the same
fraction of what its capacitance costs today, which holds the nets to the
removal study's ranking and leaves more to a net whose plates set a floor. Four more runs put every net at its allowances at once, to see the
chained budget in one simulation rather than as a sum.

    python -m horizon_rx.measure.net_sensitivity RUN_FOLDER OUTPUT_FOLDER [--budget GHZ]

RUN_FOLDER is one corner's folder of signoff's ac bench (run.sp and
cells.spice). Each variant runs in its own folder under OUTPUT_FOLDER.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..sizing.simulate import SimulationError, parse as figures_of, run
from .capacitance import CapacitanceError, node_net, spice_value
from .signal_nets import CAPACITANCE, RESISTANCE, SignalNetError, resistances
from .source_wiring import SourceWiringError, parse
from .wiring import WiringError, without

DELTA = 0.2
SHORT = 1e-3
WORKERS = 2
UNCHANGED = "unchanged"
# the capacitance-only bandwidth at ss_hot may fall from the schematic's
# 8.67 GHz less the devices' 0.22 GHz to 7.9 GHz
BUDGET_GHZ = 8.67 - 0.22 - 7.9


class SensitivityError(ValueError):
    pass


# netlist variants

def cell_start(lines):
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if not starts:
        raise SensitivityError("the netlist defines no subcircuit")
    return starts[-1]


def element(line, number):
    """(letter, fields) of a capacitor or resistor line of the extracted cell, else None."""
    fields = line.split()
    letter = fields[0][0].lower() if fields else ""
    if not letter or letter not in "cr":
        return None
    if len(fields) != 4:
        raise SensitivityError(f"line {number}: '{line}' is not name, two nodes and value")
    return letter, fields


def value_of(fields, number):
    try:
        return spice_value(fields[3])
    except CapacitanceError as error:
        raise SensitivityError(f"line {number}: {error}") from None


def scaled(text, nets, capacitors=1.0, resistors=1.0):
    """The netlist with the wiring of `nets` scaled in its last subcircuit, the extracted cell.

    A capacitor is scaled when either end lies on one of `nets`, a resistor
    when both do. None for `nets` scales every capacitor and every resistor
    that stays inside one net, so the floating nets' ties to ground are kept.
    Returns the text and the number of elements scaled."""
    lines = text.splitlines()
    start, count = cell_start(lines), 0
    for index in range(start, len(lines)):
        found = element(lines[index], index + 1)
        if not found:
            continue
        letter, fields = found
        factor = capacitors if letter == "c" else resistors
        first, second = node_net(fields[1]), node_net(fields[2])
        if letter == "c":
            chosen = nets is None or first in nets or second in nets
        else:
            chosen = first == second and (nets is None or first in nets)
        if factor == 1.0 or not chosen:
            continue
        lines[index] = f"{fields[0]} {fields[1]} {fields[2]} {value_of(fields, index + 1) * factor:.6g}"
        count += 1
    return "\n".join(lines) + "\n", count


def wiring_capacitance(text, net):
    """The total of the capacitors with one end on `net` and the other elsewhere, in fF."""
    lines = text.splitlines()
    total = 0.0
    for index in range(cell_start(lines), len(lines)):
        found = element(lines[index], index + 1)
        if found and found[0] == "c":
            nets = {node_net(found[1][1]), node_net(found[1][2])}
            if net in nets and len(nets) == 2:
                total += value_of(found[1], index + 1)
    return total * 1e15


def at_allowances(text, allowances, iterations=200):
    """The netlist with each net's wiring capacitance scaled to its allowance in fF.

    A capacitor between two of the nets takes the geometric mean of their two
    factors, and the factors are refined until every net's total meets its
    allowance."""
    lines = text.splitlines()
    shared = []
    for index in range(cell_start(lines), len(lines)):
        found = element(lines[index], index + 1)
        if found and found[0] == "c":
            fields = found[1]
            ends = {node_net(fields[1]), node_net(fields[2])}
            if len(ends) == 2 and ends & set(allowances):
                shared.append((index, fields, value_of(fields, index + 1) * 1e15, sorted(ends & set(allowances))))
    factor = {net: 1.0 for net in allowances}

    def value(femtofarads, nets):
        product = 1.0
        for net in nets:
            product *= factor[net]
        return femtofarads * product ** (1 / len(nets))

    for _ in range(iterations):
        totals = {net: 0.0 for net in allowances}
        for _, _, femtofarads, nets in shared:
            for net in nets:
                totals[net] += value(femtofarads, nets)
        empty = [net for net, total in totals.items() if total <= 0]
        if empty:
            raise SensitivityError(f"the netlist has no capacitor on {', '.join(empty)}")
        for net, total in totals.items():
            factor[net] *= allowances[net] / total
    for index, fields, femtofarads, nets in shared:
        lines[index] = f"{fields[0]} {fields[1]} {fields[2]} {value(femtofarads, nets) * 1e-15:.6g}"
    return "\n".join(lines) + "\n"


def worst_paths(text, nets):
    """Per net: the resistance of its worst kept path, in ohm."""
    netlist = parse(text, "cells.spice")
    measured = resistances(netlist, {net: RESISTANCE[net] for net in nets})
    return {net: figure.value for net, (_, figure) in measured.items()}


def variants(text, capacitance_nets, resistance_nets, delta=DELTA):
    """label -> netlist for every run of the study."""
    found = {UNCHANGED: text}
    shorted, _ = scaled(text, None, resistors=SHORT)
    found["short"] = shorted
    for net in capacitance_nets:
        for side, factor in (("low", 1 - delta), ("high", 1 + delta)):
            for frame, base in (("rc", text), ("c", shorted)):
                changed, count = scaled(base, {net}, capacitors=factor)
                if not count:
                    raise SensitivityError(f"the netlist has no capacitor on {net}")
                found[f"{frame}:{net}:c-{side}"] = changed
    for net in resistance_nets:
        for side, factor in (("short", SHORT), ("double", 2.0)):
            changed, count = scaled(text, {net}, resistors=factor)
            if not count:
                raise SensitivityError(f"the netlist has no resistor on {net}")
            found[f"rc:{net}:r-{side}"] = changed

    # every net at its allowances at once
    try:
        found["c:none"], _ = without(shorted, None)
    except WiringError as error:
        raise SensitivityError(str(error)) from None
    allowed = at_allowances(text, {net: CAPACITANCE[net] for net in capacitance_nets})
    found["c:allowed"], _ = scaled(allowed, None, resistors=SHORT)
    worst = worst_paths(text, resistance_nets)
    at_limit = allowed
    for net in resistance_nets:
        at_limit, _ = scaled(at_limit, {net}, resistors=RESISTANCE[net] / worst[net])
    found["rc:allowed"] = at_limit
    found["rc:allowed:nets-short"], _ = scaled(allowed, set(resistance_nets), resistors=SHORT)
    return found


# sensitivities and the split

def per_femtofarad(low, high, femtofarads, delta=DELTA):
    """GHz lost per fF added, from the bandwidths with the net's capacitors at 1 - delta and 1 + delta."""
    if femtofarads <= 0:
        raise SensitivityError("a net without capacitance has no sensitivity to it")
    return (low - high) / (2 * delta * femtofarads)


def per_ohm(base, changed, ohms, factor):
    """GHz lost per ohm added to a path of `ohms` when its net's resistors are scaled by `factor`."""
    if ohms <= 0:
        raise SensitivityError("a path without resistance has no sensitivity to it")
    return (base - changed) / ((factor - 1) * ohms)


def split(sensitivities, capacitances, budget=BUDGET_GHZ):
    """Per net: its share of the budget in GHz and its allowance in fF, each net keeping
    the same fraction of its cost today, sensitivity times capacitance."""
    if budget <= 0:
        raise SensitivityError(f"a budget of {budget:.3f} GHz leaves nothing to split")
    bad = [net for net, value in sensitivities.items() if value <= 0]
    if bad or not sensitivities:
        raise SensitivityError(f"no positive sensitivity on {', '.join(bad) or 'any net'}, so the budget "
                               "cannot be split")
    missing = [net for net in sensitivities if not capacitances.get(net, 0) > 0]
    if missing:
        raise SensitivityError(f"no wiring capacitance on {', '.join(missing)}, so the budget cannot be split")
    fraction = budget / sum(value * capacitances[net] for net, value in sensitivities.items())
    return {net: (fraction * value * capacitances[net], fraction * capacitances[net])
            for net, value in sensitivities.items()}


# runs

def measure(run_folder, output, capacitance_nets, resistance_nets, workers=WORKERS, delta=DELTA):
    """The extracted cell's text and the bandwidth of every variant, in GHz.

    A variant whose folder already holds the same deck, the same netlist and
    a bandwidth in its log is not run again."""
    run_folder, output = Path(run_folder), Path(output)
    for name in ("run.sp", "cells.spice"):
        if not (run_folder / name).is_file():
            raise SensitivityError(f"{run_folder} has no {name}")
    deck = (run_folder / "run.sp").read_text()
    if not re.search(r"^\.include\s+cells\.spice", deck, re.M | re.I):
        raise SensitivityError(f"{run_folder / 'run.sp'} does not include cells.spice")
    text = (run_folder / "cells.spice").read_text()
    netlists = variants(text, capacitance_nets, resistance_nets, delta)

    def one(label):
        folder = output / label.replace(":", "_")
        files = [folder / name for name in ("run.sp", "cells.spice", "run.log")]
        if all(file.is_file() for file in files) and files[0].read_text() == deck \
                and files[1].read_text() == netlists[label]:
            earlier = figures_of(files[2].read_text())
            if "bw_ghz" in earlier:
                return label, earlier["bw_ghz"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(netlists[label])
        return label, run(deck, folder, expect=("bw_ghz",))["bw_ghz"]

    with ThreadPoolExecutor(workers) as pool:
        bandwidth = dict(pool.map(one, netlists))
    return text, bandwidth


def report(text, bandwidth, capacitance_nets, resistance_nets, budget=BUDGET_GHZ, delta=DELTA, stream=None):
    capacitors = {net: wiring_capacitance(text, net) for net in capacitance_nets}
    base = bandwidth[UNCHANGED]
    print(f"bandwidth {base:.3f} GHz with R and C, {bandwidth['short']:.3f} GHz with the wiring resistors "
          f"shorted, {bandwidth['c:none']:.3f} GHz with them shorted and no wiring capacitor", file=stream)

    step = f"{delta:.0%}"
    print(f"\n{'net':<4} {'fF':>7} {'frame':<6} {'-' + step:>7} {'+' + step:>7} {'GHz/fF':>8}", file=stream)
    sensitivities = {}
    for net in capacitance_nets:
        for frame in ("rc", "c"):
            low, high = bandwidth[f"{frame}:{net}:c-low"], bandwidth[f"{frame}:{net}:c-high"]
            value = per_femtofarad(low, high, capacitors[net], delta)
            if frame == "c":
                sensitivities[net] = value
            print(f"{net:<4} {capacitors[net]:7.2f} {frame:<6} {low:7.3f} {high:7.3f} {value:8.4f}", file=stream)

    worst = worst_paths(text, resistance_nets)
    print(f"\n{'net':<4} {'ohms':>7} {'short':>7} {'double':>7} {'GHz/ohm short':>14} {'GHz/ohm double':>15} "
          f"{'allowance':>10} {'GHz at it':>10}", file=stream)
    loss = 0.0
    for net in resistance_nets:
        shorted, doubled = bandwidth[f"rc:{net}:r-short"], bandwidth[f"rc:{net}:r-double"]
        gain = per_ohm(base, shorted, worst[net], SHORT)
        cost = per_ohm(base, doubled, worst[net], 2.0)
        at_allowance = max(gain, cost) * RESISTANCE[net]
        loss += at_allowance
        print(f"{net:<4} {worst[net]:7.2f} {shorted:7.3f} {doubled:7.3f} {gain:14.4f} {cost:15.4f} "
              f"{RESISTANCE[net]:10.1f} {at_allowance:10.3f}", file=stream)
    print(f"the signal nets at their resistance allowances lose {loss:.3f} GHz by these slopes", file=stream)

    print(f"\nsplit of {budget:.3f} GHz of wiring capacitance, with the wiring resistors shorted", file=stream)
    print(f"{'net':<4} {'GHz/fF':>8} {'GHz':>7} {'fF':>7} {'today fF':>9} {'in force':>9}", file=stream)
    for net, (share, allowance) in split(sensitivities, capacitors, budget).items():
        print(f"{net:<4} {sensitivities[net]:8.4f} {share:7.3f} {allowance:7.2f} {capacitors[net]:9.2f} "
              f"{CAPACITANCE[net]:9.2f}", file=stream)
    print(f"sum of sensitivities {sum(sensitivities.values()):.4f} GHz/fF", file=stream)

    print("\nevery net at its allowances at once", file=stream)
    rows = (("c:none", "wiring resistors shorted, no wiring capacitor"),
            ("c:allowed", "wiring resistors shorted, capacitance at the allowances"),
            ("rc:allowed:nets-short", "capacitance at the allowances, signal nets' resistors shorted"),
            ("rc:allowed", "capacitance and signal nets' worst paths at the allowances"))
    for label, described in rows:
        print(f"{bandwidth[label]:7.3f} GHz  {described}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.net_sensitivity",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("--budget", type=float, default=BUDGET_GHZ, help="GHz that all wiring capacitance may cost")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    capacitance_nets, resistance_nets = list(CAPACITANCE), list(RESISTANCE)
    try:
        text, bandwidth = measure(arguments.run_folder, arguments.output, capacitance_nets, resistance_nets,
                                  arguments.workers)
        report(text, bandwidth, capacitance_nets, resistance_nets, arguments.budget)
    except (SensitivityError, SimulationError, SignalNetError, SourceWiringError, CapacitanceError) as error:
        print(f"net_sensitivity: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
