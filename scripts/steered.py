#!/usr/bin/env python3
"""Both ring frequencies with vin held at one level, from crossing times over whole periods."""

import numpy as np

from ringmeas import RecordError, column, crossings, node_edges, report_record, window_average

WINDOW_S = 100e-9       # whole periods at the end of the run, three or more of a ring near 35 MHz


def drift(time, node, level, start, stop):
    """Relative change from the first to the last whole period of one node inside the window."""
    edges = crossings(time, node, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise RecordError(f"fewer than two periods between {start:.4g} s and {stop:.4g} s")
    periods = np.diff(edges)
    return (periods[0] - periods[-1]) / periods[-1]


def measure(record, window=WINDOW_S):
    time = column(record, "time")
    stop = float(time[-1])
    start = stop - window
    if start <= time[0]:
        raise RecordError(f"the run is shorter than the {window * 1e9:g} ns window")
    level = 0.5 * float(np.median(column(record, "vdd")))
    vin = column(record, "vin")

    figures = {}
    frequencies = []
    for ring in ("p", "n"):
        vin_mean, frequency = window_average(time, vin, node_edges(record, f"r{ring}", level), start, stop)
        frequencies.append(frequency)
        figures[f"ring_{ring}_mhz"] = frequency / 1e6
        figures[f"drift_{ring}_pct"] = 100.0 * drift(time, column(record, f"r{ring}0"), level, start, stop)
    figures["vin_v"] = vin_mean
    figures["ring_max_mhz"] = max(frequencies) / 1e6
    return figures


if __name__ == "__main__":
    report_record(measure, "steered.dat")
