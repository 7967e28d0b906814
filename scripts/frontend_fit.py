#!/usr/bin/env python3
"""Front-end headroom margins and the straight-line deviation of its differential output current."""

import os
import sys

import numpy as np

from ringmeas import RecordError, column, line_fit, read_record, report, run, signoff_dir

FULL_SCALE_V = 0.2
BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K


def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_CHARGE * (temperature_c + 273.15)


def at_input(vd, values, target):
    """Value at the sweep point nearest vd = target, which must lie on the sweep."""
    index = int(np.argmin(np.abs(vd - target)))
    if abs(vd[index] - target) > 1e-3:
        raise RecordError(f"the sweep has no point at vd = {target:+.3f} V")
    return float(values[index])


def measure(record, temperature_c):
    vd = column(record, "vd")
    if len(vd) < 5 or vd.min() > -0.5 * FULL_SCALE_V + 1e-3 or vd.max() < 0.5 * FULL_SCALE_V - 1e-3:
        raise RecordError("the sweep does not span the full scale")
    current = column(record, "idiff")
    slope, _, worst = line_fit(vd, current)
    ut = thermal_voltage(temperature_c)
    return {
        "if_p_margin_v": float(np.min(column(record, "if_p"))),
        "if_n_margin_v": float(np.min(column(record, "if_n"))),
        "cascode_p_margin_v": float(np.min(column(record, "cascode_p"))),
        "cascode_n_margin_v": float(np.min(column(record, "cascode_n"))),
        # the vin-side tail is tightest at vin = 0.6 V and the vin-side pair at vin = 0.8 V
        "tail_margin_v": at_input(vd, column(record, "tail"), -0.5 * FULL_SCALE_V),
        "pair_margin_ut": at_input(vd, column(record, "pair"), 0.5 * FULL_SCALE_V) / ut,
        "ring_current_ua": 0.5e6 * at_input(vd, column(record, "iring"), 0.0),
        "x_v": at_input(vd, 0.5 * (column(record, "xp") + column(record, "xn")), 0.0),
        "startup_leak_na": float(np.max(column(record, "kick"))) * 1e9,
        "gm_ua_per_v": slope * 1e6,
        "linearity_pct": 100.0 * abs(worst) / (abs(slope) * FULL_SCALE_V),
    }


def main():
    folder = signoff_dir(sys.argv)
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise RecordError("SIGNOFF_TEMP is not set")
    figures = measure(read_record(os.path.join(folder, "frontend.dat")), float(temperature))
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    run(main)
