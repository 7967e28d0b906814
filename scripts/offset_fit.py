#!/usr/bin/env python3
"""Input-referred offset from the rings' frequencies at two input levels, one record a level."""

from ringmeas import RecordError, one_level, report_record

# Each level runs from its own operating point, and the rings settle from their start in about 15 ns,
# so the last 35 ns of a 50 ns run are averaged.
WINDOW_S = 35e-9
RECORDS = ("offset_0.dat", "offset_1.dat")


def measure(records, window=WINDOW_S):
    """records holds the two levels' records, in either order."""
    if len(records) != 2:
        raise RecordError(f"{len(records)} records, expected 2")
    points = sorted(one_level(record, window) for record in records)
    if points[1][0] - points[0][0] < 1e-3:
        raise RecordError("both records hold the same input level")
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
    report_record(measure, RECORDS)
