#!/usr/bin/env python3
"""Input-referred offset from the rings' frequency difference at two input steps."""

from ringmeas import RecordError, report_record, ring_points

# The rings' difference settles within 15 ns of the start, while the input
# step settles through the source resistance for longer.
FIRST_WINDOW_S = 35e-9
STEP_WINDOW_S = 65e-9


def measure(record, first_window=FIRST_WINDOW_S, step_window=STEP_WINDOW_S):
    first = ring_points(record, first_window)
    if len(first) != 2:
        raise RecordError(f"{len(first)} input steps, expected 2")
    stepped = [point for point in ring_points(record, step_window) if point[0] == first[1][0]]
    if len(stepped) != 1:
        raise RecordError(f"the input step is shorter than {step_window * 1e9:g} ns")
    points = sorted([first[0], stepped[0]])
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
