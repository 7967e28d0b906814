"""Ring measurements from ngspice wrdata records."""

import math
import os
import sys

import numpy as np


class RecordError(Exception):
    pass


# RECORD READING
def read_record(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number") from None
    if len(header) < 2 or not rows:
        raise RecordError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(record, name):
    for key in record:
        if key.lower() == name.lower():
            return record[key]
    raise RecordError(f"record has no column {name}")


# CROSSINGS
def crossings(time, value, level, rising=True):
    """Times where value passes level, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def whole_periods(edges, start, stop):
    """Mean frequency and the span of the whole periods between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise RecordError(f"fewer than two periods between {start:.4g} s and {stop:.4g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0]), inside[0], inside[-1]


def mean(time, value, start, stop):
    """Time average of value over [start, stop]."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


# PLATEAUS OF A STEPPED INPUT
def plateaus(time, value, tolerance=1e-4, minimum=20e-9):
    """(start, stop, level) of each span where a stepped input stays within tolerance."""
    spans = []
    begin = 0
    for index in range(1, len(value) + 1):
        if index == len(value) or abs(value[index] - value[begin]) > tolerance:
            if time[index - 1] - time[begin] >= minimum:
                spans.append((time[begin], time[index - 1], float(np.median(value[begin:index]))))
            begin = index
    return spans


STAGES = 15


def node_edges(record, prefix, level):
    """Rising and falling crossings of each of the ring's nodes prefix0 .. prefix14."""
    time = column(record, "time")
    edges = []
    for stage in range(STAGES):
        node = column(record, f"{prefix}{stage}")
        edges += [crossings(time, node, level, rising) for rising in (True, False)]
    return edges


def window_average(time, signal, edges, start, stop):
    """Mean of signal and frequency, each taken over whole periods of one node edge, averaged over the edges."""
    estimates = []
    for each in edges:
        frequency, first, last = whole_periods(each, start, stop)
        estimates.append((mean(time, signal, first, last), frequency))
    return np.mean(estimates, axis=0)


def ring_points(record, window):
    """Per input step: the source level, and for each ring its frequency and vd, both averaged over the
    same whole periods at the end of the step.

    Steps are found on the source (vstep) and vd is read at the pins, so a slow input tail through the
    source resistance moves the points along the curve and not off it. Every rising and falling edge
    of the 15 ring nodes gives its own estimate, and their mean evens out where the edges fall between
    time points.
    """
    time = column(record, "time")
    step = column(record, "vstep")
    vd = column(record, "vd")
    level = 0.5 * float(np.median(column(record, "vdd")))
    edges = {ring: node_edges(record, f"r{ring}", level) for ring in ("p", "n")}
    points = []
    for start, stop, source in plateaus(time, step):
        if stop - start < window:
            continue
        point = [source]
        for ring in ("p", "n"):
            point += list(window_average(time, vd, edges[ring], stop - window, stop))
        points.append(tuple(point))
    return points


def one_level(record, window):
    """The one input level of a record that holds a single level, as ring_points gives it."""
    points = ring_points(record, window)
    if len(points) != 1:
        raise RecordError(f"{len(points)} settled input levels in a record, expected 1")
    return points[0]


# LINE FIT
def line_fit(x, y):
    """Slope, intercept and largest deviation from the least-squares line."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3:
        raise RecordError("fewer than three points for a line")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    worst = residual[np.argmax(np.abs(residual))]
    return slope, intercept, worst


def report(name, value):
    if value is None or not math.isfinite(value):
        raise RecordError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def signoff_dir(argv):
    if len(argv) > 1:
        return argv[1]
    return os.environ.get("SIGNOFF_DIR", ".")


def report_record(measure, record_name):
    """Run a measurement on the record in the bench's folder and print its figures. Given a tuple of names,
    the measurement gets the list of their records."""
    def main():
        folder = signoff_dir(sys.argv)
        if isinstance(record_name, tuple):
            records = [read_record(os.path.join(folder, name)) for name in record_name]
        else:
            records = read_record(os.path.join(folder, record_name))
        for name, value in measure(records).items():
            report(name, value)
    run(main)
