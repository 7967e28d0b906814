#!/usr/bin/env python3
"""Input-referred offset from the rings' frequency difference at two input steps."""

from ringmeas import RecordError, report_record, ring_points

WINDOW_S = 65e-9


def measure(record, window=WINDOW_S):
    points = sorted(ring_points(record, window))
    if len(points) != 2:
        raise RecordError(f"{len(points)} input steps, expected 2")
    (_, p_vd0, p_f0, n_vd0, n_f0), (_, p_vd1, p_f1, n_vd1, n_f1) = points
    slope_p = (p_f1 - p_f0) / (p_vd1 - p_vd0)
    slope_n = (n_f1 - n_f0) / (n_vd1 - n_vd0)
    gain = slope_p - slope_n
    if gain <= 0:
        raise RecordError(f"tuning gain {gain / 1e6:.4g} MHz/V is not positive")

    # vd where the two rings' lines cross
    offset = ((n_f0 - slope_n * n_vd0) - (p_f0 - slope_p * p_vd0)) / gain
    return {
        "offset_mv": 1e3 * offset,
        "difference_khz": (p_f0 - n_f0) / 1e3,
        "gain_mhz_per_v": gain / 1e6,
    }


if __name__ == "__main__":
    report_record(measure, "offset.dat")
