"""Wake-up time of the front-end from a transient of its output and pd.

The figure is the last time after pd falls that the output is farther from
its settled value than 1 % of that value, taken as one expression on the
distance, so an edge of the band that the output never reaches is no
constraint.  The settled value is taken in one of two ways.  A run that ends
long after the wake-up settles at its own last value, which must agree with
the deck's operating point within 1 mV: an output still drifting at the end
would centre the band on the wrong level.  A short run settles at the
operating point itself, and must reach far enough past the fall of pd that a
run still outside the band at its end fails any limit.  A run that has not
woken up within the run reads the whole run after pd fell, a lower bound.

A run that starts powered up and raises pd briefly may be back inside the
band before pd falls.  Its figure is 0, but only if the output left the band
while pd was high.  An output that never left the band shows that the block
was not powered down, and that run fails.

    python -m horizon_rx.measure.wake WAVEFORM OPERATING_POINT_V [--settled end|op]

WAVEFORM is ngspice wrdata output with the columns time, v(out), time, v(pd).
"""

import argparse
import math
import sys

import numpy as np

BAND = 0.01
SETTLE_V = 1e-3
SETTLED = ("end", "op")

# A short run reaches twice the 20 ns limit past the fall of pd, so that its
# lower bound fails the row.
LEAST_AFTER = 40e-9


class MeasureError(ValueError):
    pass


def pd_fall(time, pd):
    """Time at which pd crosses half its swing falling, the last such crossing."""
    high, low = float(np.max(pd)), float(np.min(pd))
    if high - low <= 0:
        raise MeasureError("pd never changes, so there is no falling edge to measure from")
    middle = (high + low) / 2
    above = pd > middle
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasureError("pd has no falling edge")
    k = falls[-1]
    return time[k] + (middle - pd[k]) * (time[k + 1] - time[k]) / (pd[k + 1] - pd[k])


def wake_ns(time, out, pd, operating_point, band=BAND, settle=SETTLE_V, settled="end", least_after=LEAST_AFTER):
    """Wake-up in ns, settled at the run's last value ("end") or at the operating point ("op")."""
    time, out, pd = (np.asarray(values, dtype=float) for values in (time, out, pd))
    if time.size < 3 or out.size != time.size or pd.size != time.size:
        raise MeasureError("the waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(out)) and np.all(np.isfinite(pd))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not math.isfinite(operating_point):
        raise MeasureError("the operating point is not a number")
    if settled not in SETTLED:
        raise MeasureError(f"the settled value is taken at {' or '.join(SETTLED)}, not {settled!r}")

    start = pd_fall(time, pd)
    whole = 1e9 * (time[-1] - start)
    if settled == "end":
        level = out[-1]
        if abs(level - operating_point) > settle:
            return whole
    else:
        if time[-1] - start < least_after:
            raise MeasureError(f"the run ends {whole:.1f} ns after pd falls, short of the "
                               f"{1e9 * least_after:.0f} ns that a run settled at the operating point needs")
        level = operating_point
    distance = np.abs(out - level) - band * abs(level)
    after = time >= start
    outside = np.nonzero(after & (distance > 0))[0]
    if outside.size == 0:
        powered_down = (pd > (np.max(pd) + np.min(pd)) / 2) & ~after
        if np.any(powered_down & (distance > 0)):
            return 0.0
        raise MeasureError("the output never left the band while pd was high or after it fell, "
                           "so the run shows no power-down")
    k = outside[-1]
    if k + 1 >= time.size:
        return whole
    # interpolate where the distance returns to the band
    crossing = time[k] + distance[k] * (time[k + 1] - time[k]) / (distance[k] - distance[k + 1])
    return 1e9 * (crossing - start)


def load_columns(path, columns, names):
    """An ngspice wrdata table with exactly `columns` columns, described as `names`."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the waveform {path}: {error}") from None
    if data.shape[1] != columns:
        raise MeasureError(f"the waveform {path} has {data.shape[1]} columns, not {names}")
    return data


def read_wrdata(path):
    data = load_columns(path, 4, "time, v(out), time, v(pd)")
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise MeasureError(f"the waveform {path} has two different time columns")
    return data[:, 0], data[:, 1], data[:, 3]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.wake",
                                     description="wake-up time of one run of the wake bench")
    parser.add_argument("waveform")
    parser.add_argument("operating_point", help="the output's operating point in V")
    parser.add_argument("--settled", choices=SETTLED, default="end",
                        help="settle at the run's last value, or at the operating point")
    args = parser.parse_args(argv)
    try:
        operating_point = float(args.operating_point)
        figure = wake_ns(*read_wrdata(args.waveform), operating_point, settled=args.settled)
    except (MeasureError, ValueError) as error:
        print(f"wake measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"wake_ns = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
