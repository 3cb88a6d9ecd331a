"""Sizing trades predicted on the extracted netlist of a signoff run.

Each candidate edits device parameters in a copy of the run's extracted
netlist (a resistor's drawn length, a capacitor bank's side, fingers added or
left out) and runs the run's own ac and dc decks on the copy. The wiring stays
that of the extracted layout, so a row predicts a change and does not measure
it. The columns with `in` shorted put every wiring resistor inside `in` at
1 mohm, for a layout that has since taken that wiring out.

    python -m horizon_rx.sizing.trade SIGNOFF_FOLDER [--runs FOLDER] [--workers N] [--only NAME]
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .devices import SimulationError
from .simulate import run
from .study import render

COMMAND = "python -m horizon_rx.sizing.trade"
WORKERS = 2
PLACEMENT = "cload_50f_cpd_100f"

# limits that every trade must hold on the extracted netlist. The headroom is
# 50 mV plus three times run S's 5.76 mV sigma of the output level.
TRANSIMPEDANCE_DBOHM = 47.0
POWER_MW = 5.5
HEADROOM_MV = 67.3

TRANSIMPEDANCE_KEYS = ("zt_ff_hot", "zt_ff_hot_shorted", "zt_ss_bcs", "zt_ss_bcs_shorted")
BANDWIDTH_KEYS = ("bw_ss_hot", "bw_ss_cold", "bw_1v14")


class TradeError(ValueError):
    pass


# edits of the extracted netlist

def net(node):
    """An extracted node's net: Magic's name up to its first double underscore."""
    return node.split("__")[0]


def microns(value):
    match = re.fullmatch(r"([-+0-9.eE]+)u", value)
    if not match:
        raise TradeError(f"'{value}' is not a length in um")
    return float(match.group(1))


def drawn(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def replaced(fields, changes):
    kept = []
    for field in fields:
        name = field.split("=", 1)[0]
        kept.append(f"{name}={changes[name]}" if "=" in field and name in changes else field)
    return " ".join(kept)


@dataclass(frozen=True)
class Resize:
    """Every rppd unit drawn at width by length um, dummies too, at a new length."""

    width: float
    length: float
    new_length: float

    def apply(self, lines):
        found, edited = 0, []
        for line in lines:
            fields = line.split()
            if len(fields) > 4 and fields[4] == "rppd":
                sizes = drawn(fields)
                if math.isclose(microns(sizes["w"]), self.width) and math.isclose(microns(sizes["l"]), self.length):
                    found += 1
                    line = replaced(fields, {"l": f"{self.new_length:g}u"})
            edited.append(line)
        if not found:
            raise TradeError(f"no rppd unit of {self.width:g} um by {self.length:g} um")
        return edited


@dataclass(frozen=True)
class Square:
    """Every cap_cmim unit of side by side um at a new side."""

    side: float
    new_side: float

    def apply(self, lines):
        found, edited = 0, []
        for line in lines:
            fields = line.split()
            if len(fields) > 3 and fields[3] == "cap_cmim":
                sizes = drawn(fields)
                if math.isclose(microns(sizes["w"]), self.side) and math.isclose(microns(sizes["l"]), self.side):
                    found += 1
                    line = replaced(fields, {"w": f"{self.new_side:g}u", "l": f"{self.new_side:g}u"})
            edited.append(line)
        if not found:
            raise TradeError(f"no cap_cmim unit of {self.side:g} um square")
        return edited


def fingers_of(lines, model, drain, gate, source):
    """Indices of the MOS fingers on these nets, drain and source in either order."""
    chosen = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 5 and fields[5] == model and net(fields[2]) == gate \
                and {net(fields[1]), net(fields[3])} == {drain, source}:
            chosen.append(index)
    if not chosen:
        raise TradeError(f"no {model} finger with drain {drain}, gate {gate} and source {source}")
    return chosen


@dataclass(frozen=True)
class Fingers:
    """Fingers added as copies of the device's own, on their nodes, or left out from the last."""

    model: str
    drain: str
    gate: str
    source: str
    change: int

    def apply(self, lines):
        chosen = fingers_of(lines, self.model, self.drain, self.gate, self.source)
        if self.change < 0:
            if -self.change >= len(chosen):
                raise TradeError(f"{len(chosen)} fingers cannot lose {-self.change}")
            dropped = set(chosen[self.change:])
            return [line for index, line in enumerate(lines) if index not in dropped]
        names = {line.split()[0].upper() for line in lines if line.strip()}
        copies = []
        for k in range(self.change):
            fields = lines[chosen[k % len(chosen)]].split()
            fields[0] = next(f"XTRADE{n}" for n in range(len(names) + 1) if f"XTRADE{n}" not in names)
            names.add(fields[0])
            copies.append(" ".join(fields))
        after = chosen[-1] + 1
        return lines[:after] + copies + lines[after:]


@dataclass(frozen=True)
class Short:
    """Every wiring resistor inside one net at 1 mohm."""

    name: str

    def apply(self, lines):
        found, edited = 0, []
        for line in lines:
            fields = line.split()
            if len(fields) >= 4 and fields[0][0] in "Rr" and net(fields[1]) == self.name == net(fields[2]):
                fields[3] = "1m"
                line = " ".join(fields)
                found += 1
            edited.append(line)
        if not found:
            raise TradeError(f"no wiring resistor inside net {self.name}")
        return edited


def edited(text, edits):
    lines = text.splitlines()
    for edit in edits:
        lines = edit.apply(lines)
    return "\n".join(lines) + "\n"


# candidates, as edits of run S's netlist: Rf one unit of 1 by 1.1 um, RL one
# of 2 by 2.1 um, Rs six of 2 by 4.65 um, Cs two 14.14 um squares, M3 eight
# fingers and the sink 22 mirror units of two fingers
def rf(length):
    return Resize(1.0, 1.1, length)


def rl(length):
    return Resize(2.0, 2.1, length)


def rs(length):
    return Resize(2.0, 4.65, length)


def cs(side):
    return Square(14.14, side)


CANDIDATES = (
    ("as extracted", ()),
    ("Rf 1.0 um", (rf(1.0),)),
    ("RL 1.9 um", (rl(1.9),)),
    ("Rs 5.0 um", (rs(5.0),)),
    ("Cs 16 um", (cs(16.0),)),
    ("M3 6 fingers", (Fingers("sg13_lv_nmos", "n2", "n1", "s3", -2),)),
    ("sink 20 units", (Fingers("sg13_lv_nmos", "out", "nb", "vss", -4),)),
    # Rs longer and Cs's area smaller by the same factor, so the zero stays put
    ("Rs 4.9 um, Cs 13.77 um", (rs(4.9), cs(13.77))),
    ("Rs 5.0 um, Cs 13.64 um", (rs(5.0), cs(13.64))),
    ("Rs 5.1 um, Cs 13.5 um", (rs(5.1), cs(13.5))),
    ("Rs 5.2 um, Cs 13.4 um", (rs(5.2), cs(13.4))),
    ("RL 1.9 um, Rs 4.9 um, Cs 13.8 um", (rl(1.9), rs(4.9), cs(13.8))),
)


# decks

@dataclass(frozen=True)
class Case:
    name: str
    bench: str
    corner: str
    vdd: float = None
    shorted: bool = False
    # text swapped in the deck's header, for a crossing of the corners
    swaps: tuple = ()


# ss MOS with bcs passives at 27 C, from the ss_hot deck
SS_BCS = (("res_wcs", "res_bcs"), ("cap_wcs", "cap_bcs"), (".temp 85", ".temp 27"))

CASES = (
    Case("ss_hot", "ac", "ss_hot"),
    Case("ss_cold", "ac", "ss_cold"),
    Case("ss_cold_1v14", "ac", "ss_cold", vdd=1.14),
    Case("ff_hot", "ac", "ff_hot"),
    Case("ff_hot_shorted", "ac", "ff_hot", shorted=True),
    Case("ss_bcs", "ac", "ss_hot", swaps=SS_BCS),
    Case("ss_bcs_shorted", "ac", "ss_hot", shorted=True, swaps=SS_BCS),
    Case("power", "dc", "ff_hot"),
    Case("headroom", "dc", "ss_cold", vdd=1.14),
)

EXPECT = {"ac": ("zt_dbohm", "bw_ghz", "gd_ripple_ps"), "dc": ("power_mw", "headroom_mv")}


def deck(text, netlist, case, sink):
    """Signoff's deck of one case on another netlist. The dc deck also prints the sink's headroom."""
    where = f"the {case.bench} deck of {case.corner}"
    if ".include cells.spice" not in text:
        raise TradeError(f"{where} does not include cells.spice")
    text = text.replace(".include cells.spice", f".include {netlist}")
    if case.vdd is not None:
        text, count = re.subn(r"^\.param vdd=\S+$", f".param vdd={case.vdd:g}", text, flags=re.M)
        if not count:
            raise TradeError(f"{where} sets no vdd")
    for old, new in case.swaps:
        if old not in text:
            raise TradeError(f"{where} holds no '{old}'")
        text = text.replace(old, new)
    if case.bench == "dc":
        # the powered-up operating point, before the deck raises pd
        if "print vout_mv\n" not in text:
            raise TradeError(f"{where} prints no vout_mv")
        path = f"@n.xdut.{sink.lower()}.nsg13_lv_nmos"
        headroom = f"let headroom_mv = 1e3 * ({path}[vds] - {path}[vdss])\nprint headroom_mv\n"
        text = text.replace("print vout_mv\n", "print vout_mv\n" + headroom, 1)
    return text


# runs

def jobs_of(signoff, runs, name, edits):
    signoff = Path(signoff)
    source = signoff / "netlists" / "tia.spice"
    if not source.is_file():
        raise TradeError(f"{signoff} holds no netlists/tia.spice")
    base = source.read_text()
    folder = Path(runs) / re.sub(r"[^A-Za-z0-9.]+", "_", name).strip("_")
    folder.mkdir(parents=True, exist_ok=True)
    plain, shorted = folder / "tia.spice", folder / "tia_in_shorted.spice"
    plain.write_text(edited(base, edits))
    shorted.write_text(edited(base, tuple(edits) + (Short("in"),)))
    lines = plain.read_text().splitlines()
    sink = lines[fingers_of(lines, "sg13_lv_nmos", "out", "nb", "vss")[0]].split()[0]
    jobs = []
    for case in CASES:
        path = signoff / "spec" / case.bench / f"{case.corner}_{PLACEMENT}" / "run.sp"
        if not path.is_file():
            raise TradeError(f"{signoff} has no {case.bench} deck at {case.corner}")
        netlist = (shorted if case.shorted else plain).resolve()
        jobs.append((case, folder / case.name, deck(path.read_text(), netlist, case, sink)))
    return jobs


def row_of(name, results):
    """One candidate's row from (case, figures) pairs."""
    found = {case.name: figures for case, figures in results}
    missing = [case.name for case in CASES if case.name not in found]
    if missing:
        raise TradeError(f"{name} has no run of {', '.join(missing)}")
    row = {"case": name, "bw_ss_hot": found["ss_hot"]["bw_ghz"], "bw_ss_cold": found["ss_cold"]["bw_ghz"],
           "bw_1v14": found["ss_cold_1v14"]["bw_ghz"], "zt_ff_hot": found["ff_hot"]["zt_dbohm"],
           "zt_ff_hot_shorted": found["ff_hot_shorted"]["zt_dbohm"], "zt_ss_bcs": found["ss_bcs"]["zt_dbohm"],
           "zt_ss_bcs_shorted": found["ss_bcs_shorted"]["zt_dbohm"], "power": found["power"]["power_mw"],
           "ripple": max(found[corner]["gd_ripple_ps"] for corner in ("ss_hot", "ss_cold", "ff_hot")),
           "headroom": found["headroom"]["headroom_mv"]}
    row["misses"] = "; ".join(misses(row)) or "none"
    return row


def misses(row):
    """The limits that a row breaks, one phrase each."""
    for key in TRANSIMPEDANCE_KEYS + BANDWIDTH_KEYS + ("power", "headroom"):
        if not isinstance(row.get(key), (int, float)) or not math.isfinite(row[key]):
            raise TradeError(f"{row.get('case')} has no figure for {key}")
    broken = [f"{key} {row[key]:.3f} dBΩ" for key in TRANSIMPEDANCE_KEYS if row[key] < TRANSIMPEDANCE_DBOHM]
    if row["power"] > POWER_MW:
        broken.append(f"power {row['power']:.3f} mW")
    if row["headroom"] < HEADROOM_MV:
        broken.append(f"headroom {row['headroom']:.1f} mV")
    return broken


def slowest(row):
    return min(row[key] for key in BANDWIDTH_KEYS)


def best(rows):
    """The row that holds every limit with the highest bandwidth at its slowest case, or None."""
    held = [row for row in rows if not misses(row)]
    return max(held, key=slowest, default=None)


def trade(signoff, runs, candidates=CANDIDATES, workers=WORKERS):
    """Every candidate's row, from the decks and extracted netlist of one signoff run."""
    planned = [(name, jobs_of(signoff, runs, name, edits)) for name, edits in candidates]
    flat = [job for _, jobs in planned for job in jobs]
    with ThreadPoolExecutor(workers) as pool:
        figures = list(pool.map(lambda job: run(job[2], job[1], EXPECT[job[0].bench]), flat))
    rows, start = [], 0
    for name, jobs in planned:
        results = [(case, found) for (case, _, _), found in zip(jobs, figures[start:start + len(jobs)])]
        rows.append(row_of(name, results))
        start += len(jobs)
    return rows


def table(rows):
    columns = [("candidate", "case", ""), ("bandwidth ss_hot (GHz)", "bw_ss_hot", ".3f"),
               ("bandwidth ss_cold (GHz)", "bw_ss_cold", ".3f"), ("bandwidth ss_cold, 1.14 V (GHz)", "bw_1v14", ".3f"),
               ("Zt ff_hot (dBΩ)", "zt_ff_hot", ".2f"), ("Zt ff_hot, in shorted (dBΩ)", "zt_ff_hot_shorted", ".2f"),
               ("Zt ss_bcs (dBΩ)", "zt_ss_bcs", ".2f"), ("Zt ss_bcs, in shorted (dBΩ)", "zt_ss_bcs_shorted", ".2f"),
               ("power ff_hot (mW)", "power", ".3f"), ("worst ripple (ps)", "ripple", ".1f"),
               ("sink headroom ss_cold, 1.14 V (mV)", "headroom", ".1f"), ("limits missed", "misses", "")]
    title = (f"`{COMMAND}`: signoff's ac and dc decks on copies of its extracted netlist with edited device "
             "parameters; ss_bcs is ss MOS with bcs passives at 27 C, the ripple is the worst of ss_hot, ss_cold "
             "and ff_hot, and the headroom is the sink's vds less vdsat")
    return render(title, columns, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Predict sizing trades on an extracted netlist.")
    parser.add_argument("signoff", help="a signoff run's folder, with netlists/ and spec/")
    parser.add_argument("--runs", default="build/trade", help="folder for the run folders")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--only", help="one candidate by name, such as 'as extracted'")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    candidates = [candidate for candidate in CANDIDATES if arguments.only in (None, candidate[0])]
    if not candidates:
        parser.error(f"no candidate is named '{arguments.only}'")
    try:
        rows = trade(arguments.signoff, arguments.runs, candidates, arguments.workers)
    except (TradeError, SimulationError, OSError) as error:
        print(f"trade failed: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    chosen = best(rows)
    print(f"\nbest within every limit: {chosen['case'] if chosen else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
