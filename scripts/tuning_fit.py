#!/usr/bin/env python3
"""Tuning gain and straight-line deviation of the two rings' frequency difference."""

import numpy as np

from ringmeas import RecordError, line_fit, report_record, ring_points

FULL_SCALE_V = 0.2      # span of vd, -0.1 to +0.1 V
WINDOW_S = 65e-9        # whole periods at the end of each step


def curve(record, window=WINDOW_S):
    """Each ring's points over full scale, the differential gain in Hz/V and the differential deviation
    from the two rings' straight lines in Hz."""
    # The bench starts one step below full scale, so every measured step has the same settling history.
    points = [point for point in ring_points(record, window) if abs(point[0]) <= 0.5 * FULL_SCALE_V + 1e-6]
    if len(points) < 3:
        raise RecordError(f"{len(points)} input steps long enough to measure")
    _, vd_p, ring_p, vd_n, ring_n = (np.array(values) for values in zip(*points))

    # each ring on its own line, since their windows differ by a fraction of a period
    slope_p, intercept_p, _ = line_fit(vd_p, ring_p)
    slope_n, intercept_n, _ = line_fit(vd_n, ring_n)
    deviation = (ring_p - slope_p * vd_p - intercept_p) - (ring_n - slope_n * vd_n - intercept_n)
    return vd_p, ring_p, vd_n, ring_n, slope_p - slope_n, deviation


def measure(record, window=WINDOW_S):
    vd_p, ring_p, vd_n, ring_n, gain_hz_v, deviation = curve(record, window)
    gain = gain_hz_v / 1e6
    idle = int(np.argmin(np.abs(vd_p)))
    return {
        "gain_mhz_per_v": gain,
        "linearity_pct": 100.0 * np.max(np.abs(deviation)) / 1e6 / (abs(gain) * FULL_SCALE_V),
        "fp_idle_mhz": ring_p[idle] / 1e6,
        "fn_idle_mhz": ring_n[idle] / 1e6,
        "steps": len(vd_p),
    }


if __name__ == "__main__":
    report_record(measure, "tuning.dat")
