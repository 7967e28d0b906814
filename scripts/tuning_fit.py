#!/usr/bin/env python3
"""Tuning gain and straight-line deviation of the two rings' frequency difference, from one record a level."""

import os

import numpy as np

from ringmeas import RecordError, line_fit, one_level, read_record, report_record

FULL_SCALE_V = 0.2      # span of vd, -0.1 to +0.1 V
RECORDS = tuple(f"tuning_{index}.dat" for index in range(11))
WINDOW_S = 45e-9        # whole periods at the end of each 80 ns level


def curve(records, window=WINDOW_S):
    """Each ring's points over full scale, the differential gain in Hz/V and the differential deviation
    from the two rings' straight lines in Hz."""
    points = sorted(one_level(record, window) for record in records)
    if len(points) < 3:
        raise RecordError(f"{len(points)} input levels, at least 3 needed")
    sources = [point[0] for point in points]
    if np.any(np.diff(sources) < 1e-4):
        raise RecordError("two records hold the same input level")
    _, vd_p, ring_p, vd_n, ring_n = (np.array(values) for values in zip(*points))

    # each ring on its own line, since their windows differ by a fraction of a period
    slope_p, intercept_p, _ = line_fit(vd_p, ring_p)
    slope_n, intercept_n, _ = line_fit(vd_n, ring_n)
    deviation = (ring_p - slope_p * vd_p - intercept_p) - (ring_n - slope_n * vd_n - intercept_n)
    return vd_p, ring_p, vd_n, ring_n, slope_p - slope_n, deviation


def measure(records, window=WINDOW_S):
    vd_p, ring_p, vd_n, ring_n, gain_hz_v, deviation = curve(records, window)
    gain = gain_hz_v / 1e6
    idle = int(np.argmin(np.abs(vd_p)))
    return {
        "gain_mhz_per_v": gain,
        "linearity_pct": 100.0 * np.max(np.abs(deviation)) / 1e6 / (abs(gain) * FULL_SCALE_V),
        "fp_idle_mhz": ring_p[idle] / 1e6,
        "fn_idle_mhz": ring_n[idle] / 1e6,
        "steps": len(vd_p),
    }


def read_levels(folder):
    return [read_record(os.path.join(folder, name)) for name in RECORDS]


if __name__ == "__main__":
    report_record(measure, RECORDS)
