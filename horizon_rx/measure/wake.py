"""Wake-up time of the front-end from a transient of its output and pd.

The figure is the last time after pd falls that the output is farther from
its settled value than 1 % of that value, taken as one expression on the
distance, so an edge of the band that the output never reaches is no
constraint.  The settled value is the output at the end of the run, and it
must agree with the operating point of the dc bench within 1 mV, or the
figure fails: an output still drifting at the end would centre the band on
the wrong level.  Such a run has not woken up within the run, so its figure
is the whole run after pd fell, a lower bound that fails any limit shorter
than the run.

A run that starts powered up and raises pd briefly may be back inside the
band before pd falls.  Its figure is 0, but only if the output left the band
while pd was high.  An output that never left the band shows that the block
was not powered down, and that run fails.

    python -m horizon_rx.measure.wake WAVEFORM OPERATING_POINT_V

WAVEFORM is ngspice wrdata output with the columns time, v(out), time, v(pd).
"""

import math
import sys

import numpy as np

BAND = 0.01
SETTLE_V = 1e-3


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


def wake_ns(time, out, pd, operating_point, band=BAND, settle=SETTLE_V):
    time, out, pd = (np.asarray(values, dtype=float) for values in (time, out, pd))
    if time.size < 3 or out.size != time.size or pd.size != time.size:
        raise MeasureError("the waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(out)) and np.all(np.isfinite(pd))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not math.isfinite(operating_point):
        raise MeasureError("the operating point is not a number")

    start = pd_fall(time, pd)
    final = out[-1]
    if abs(final - operating_point) > settle:
        return 1e9 * (time[-1] - start)
    limit = band * abs(final)
    distance = np.abs(out - final) - limit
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
        raise MeasureError("the output is outside the band at the end of the run")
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
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit(__doc__)
    try:
        operating_point = float(argv[1])
        print(f"wake_ns = {wake_ns(*read_wrdata(argv[0]), operating_point):.4f}")
    except (MeasureError, ValueError) as error:
        print(f"wake measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
