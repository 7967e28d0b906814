#!/usr/bin/env python3
"""One ring's frequency against its input current, and what its curvature leaves in the difference of two rings."""

import numpy as np

from ringmeas import RecordError, column, line_fit, node_edges, plateaus, report_record, window_average

WINDOW_S = 80e-9        # whole periods at the end of each current level
SWING_A = 7.5e-6        # each ring's current swing at full scale, opposite in the two rings
LEVEL_TOLERANCE_A = 1e-8


def ring_points(record, window=WINDOW_S):
    """(current, frequency) of each current level, both averaged over the same whole periods."""
    time = column(record, "time")
    current = column(record, "iin")
    edges = node_edges(record, "r", 0.5 * float(np.median(column(record, "vdd"))))
    points = []
    # the first level only settles the ring from its initial condition
    for start, stop, _ in plateaus(time, current, tolerance=LEVEL_TOLERANCE_A, minimum=window)[1:]:
        points.append(tuple(window_average(time, current, edges, stop - window, stop)))
    return points


def measure(record, window=WINDOW_S):
    points = ring_points(record, window)
    if len(points) < 5:
        raise RecordError(f"{len(points)} current levels long enough to measure, five needed")
    current, frequency = (np.array(values) for values in zip(*points))
    centre = float(np.median(current))
    if current.min() > centre - SWING_A or current.max() < centre + SWING_A:
        raise RecordError("the current levels do not span the full-scale swing")
    slope, _, worst = line_fit(current, frequency)

    # two rings driven in opposite directions keep only the odd part of the curve
    cubic = np.polyfit(current - centre, frequency, 3)
    swing = np.linspace(-SWING_A, SWING_A, 11)
    difference = np.polyval(cubic, swing) - np.polyval(cubic, -swing)
    difference_slope, _, difference_worst = line_fit(swing, difference)
    return {
        "ring_gain_mhz_per_ua": slope / 1e12,
        "ring_idle_mhz": float(np.polyval(cubic, 0.0)) / 1e6,
        "ring_line_pct": 100.0 * abs(worst) / (abs(slope) * (current.max() - current.min())),
        "ring_linearity_pct": 100.0 * abs(difference_worst) / (abs(difference_slope) * 2 * SWING_A),
        "levels": len(points),
    }


if __name__ == "__main__":
    report_record(measure, "ringsplit.dat")
