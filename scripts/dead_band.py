#!/usr/bin/env python3
import argparse
import glob
import os

import numpy as np

from ringmeas import (STAGES, RecordError, column, crossings, line_fit, node_edges, plateaus, read_record, report,
                      run, whole_periods, window_average)

RECORD = "dead_band.dat"
STEP_TOLERANCE_V = 1e-5     # a tenth of the 0.1 mV level step
TOLERANCE_HZ = 1e3          # "exactly" twice the clock, against 6.7 kHz a level
MINIMUM_LEVELS = 8
HARMONICS = (1, STAGES)

# Seven edges of every node fall in 62 ns for any ring between 97 and 113 MHz, so each estimate spans six
# ring periods. Near twice the clock that is three clock periods, and the supply's ripple at 50 MHz averages
# out. A window holding five or seven ring periods would read that ripple as a phase-dependent offset.
WINDOW_S = 62e-9
SETTLE_S = 50e-9

# Tuning bench at tt, for the centre search only
SLOPE_HZ_PER_V = {"p": 66.2e6, "n": -68.2e6}


# RECORDS
def records(folder):
    paths = sorted(glob.glob(os.path.join(folder, "**", RECORD), recursive=True))
    if not paths:
        raise RecordError(f"{folder}: no {RECORD}")
    return [read_record(path) for path in paths]


def ring_of(record):
    """Ring P crosses 100 MHz above vd = 0 and ring N below it."""
    return "p" if np.median(column(record, "vd")) > 0 else "n"


def clock_edges(record):
    time = column(record, "time")
    clock = column(record, "clock")
    return crossings(time, clock, 0.5 * (np.max(clock) + np.min(clock)))


def clock_period(record):
    edges = clock_edges(record)
    frequency, _, _ = whole_periods(edges, edges[0], edges[-1])
    return 1.0 / frequency


def harmonic_phase(tap_edges, clock, period, start, stop):
    """Circular mean of the ring's phase to the clock's second harmonic over a window, in radians."""
    inside = tap_edges[(tap_edges >= start) & (tap_edges <= stop)]
    previous = np.searchsorted(clock, inside) - 1
    if len(inside) == 0 or np.any(previous < 0):
        raise RecordError(f"no clock edge before the ring edges from {start:.4g} s")
    angle = 2.0 * np.pi * 2.0 * (inside - clock[previous]) / period
    return float(np.angle(np.mean(np.exp(1j * angle))))


# LEVELS
def levels(record, window=WINDOW_S):
    """(vd, frequency, phase, window end) of the measured ring at each level of the record, from the last window
    of the level."""
    ring = ring_of(record)
    time = column(record, "time")
    vd = column(record, "vd")
    level = 0.5 * float(np.median(column(record, "supply")))
    edges = node_edges(record, f"t{ring}", level)
    clock = clock_edges(record)
    period = clock_period(record)
    points = []
    for start, stop, _ in plateaus(time, column(record, "vstep"), STEP_TOLERANCE_V, window):
        mean_vd, frequency = window_average(time, vd, edges, stop - window, stop)
        phase = harmonic_phase(edges[0], clock, period, stop - window, stop)
        points.append((mean_vd, frequency, phase, stop))
    if not points:
        raise RecordError(f"no level of {window * 1e9:.0f} ns or more")
    return ring, period, points


def gather(loaded, window=WINDOW_S):
    rings = {"p": [], "n": []}
    periods = []
    for run_index, record in enumerate(loaded):
        ring, period, points = levels(record, window)
        rings[ring] += [point + (run_index,) for point in points]
        periods.append(period)
    if not periods:
        raise RecordError("no records")
    if max(periods) - min(periods) > 1e-6 * np.mean(periods):
        raise RecordError("the records disagree on the clock period")
    return rings, float(np.mean(periods))


# FIGURES
def longest_run(flags):
    longest = current = 0
    for flag in flags:
        current = current + 1 if flag else 0
        longest = max(longest, current)
    return longest


def ring_figures(points, target, name):
    """Line, lock and plateau figures of one ring's levels."""
    if len(points) < MINIMUM_LEVELS:
        raise RecordError(f"ring {name}: {len(points)} levels, at least {MINIMUM_LEVELS} needed")
    vd, frequency, phase = (np.array(values) for values in list(zip(*sorted(points)))[:3])
    slope, intercept, worst = line_fit(vd, frequency)
    near = np.abs(frequency - target) <= TOLERANCE_HZ

    # Adler: away from lock the ring's offset from its free-running line is a periodic function F of its phase
    # to the clock's second harmonic, and the ring locks wherever F can cancel that offset. The clock edge and its
    # supply bounce act on whichever stage is switching, so F repeats every fifteenth of a ring cycle as well as
    # once a cycle. A line and both harmonics are fitted together.
    columns = [vd, np.ones_like(vd)]
    for harmonic in HARMONICS:
        columns += [np.sin(harmonic * phase), np.cos(harmonic * phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, frequency, rcond=None)
    residual = frequency - basis @ coefficients
    grid = np.linspace(0.0, 2.0 * np.pi, 3600, endpoint=False)
    pull = sum(coefficients[2 + 2 * index] * np.sin(harmonic * grid)
               + coefficients[3 + 2 * index] * np.cos(harmonic * grid) for index, harmonic in enumerate(HARMONICS))
    half_range = 0.5 * float(np.max(pull) - np.min(pull))
    spread = 1.0 - abs(np.mean(np.exp(1j * phase)))

    figures = {
        f"levels_{name}": len(vd),
        f"slope_{name}_mhz_per_v": slope / 1e6,
        f"crossing_{name}_mv": 1e3 * (target - intercept) / slope,
        f"deviation_{name}_khz": abs(worst) / 1e3,
        f"deviation_{name}_mv": 1e3 * abs(worst / slope),
        f"twice_clock_levels_{name}": int(np.count_nonzero(near)),
        f"plateau_levels_{name}": longest_run(near),
        f"phase_spread_{name}": spread,
    }
    # The fit needs phases spread round the circle, or the first harmonic cannot be told from the line's offset.
    if rank == len(columns) and spread > 0.5:
        fit_slope, fit_intercept = coefficients[:2]
        figures.update({
            f"fit_slope_{name}_mhz_per_v": fit_slope / 1e6,
            f"fit_crossing_{name}_mv": 1e3 * (target - fit_intercept) / fit_slope,
            f"fit_residual_{name}_khz": float(np.sqrt(np.mean(residual ** 2))) / 1e3,
        })
        for index, harmonic in enumerate(HARMONICS):
            amplitude = np.hypot(coefficients[2 + 2 * index], coefficients[3 + 2 * index])
            figures[f"pull_{harmonic}_{name}_khz"] = amplitude / 1e3
        figures[f"half_lock_range_{name}_khz"] = half_range / 1e3
        figures[f"lock_band_{name}_mv"] = 2e3 * half_range / abs(fit_slope)
    return figures


def measure(loaded, window=WINDOW_S):
    rings, period = gather(loaded, window)
    target = 2.0 / period
    figures = {"clock_period_ns": period * 1e9}
    for name in ("p", "n"):
        figures.update(ring_figures(rings[name], target, name))
    return figures


def centres(loaded, window=WINDOW_S):
    """Each ring's vd at twice the clock, from one level near it and the tuning bench's slope."""
    rings, period = gather(loaded, window)
    target = 2.0 / period
    figures = {}
    for name in ("p", "n"):
        if len(rings[name]) != 1:
            raise RecordError(f"ring {name}: {len(rings[name])} levels in the centre search, one expected")
        vd, frequency = rings[name][0][:2]
        figures[f"centre_{name}"] = vd + (target - frequency) / SLOPE_HZ_PER_V[name]
    return figures


# STAGE SLIP
def stage_slip(record, settle=SETTLE_S):
    """Frequency of a ring held at one level, and its swing with the ring's phase at the clock edges counted in
    fifteenths of a cycle. Near a whole number of fifteenths of the clock frequency that phase slips slowly,
    and the swing is the pull that would lock the ring there."""
    ring = ring_of(record)
    level = 0.5 * float(np.median(column(record, "supply")))
    edges = node_edges(record, f"t{ring}", level)
    tap = edges[0]
    samples = []
    for first in clock_edges(record):
        if first < settle:
            continue
        following = [each[np.searchsorted(each, first):][:3] for each in edges]
        if min(len(each) for each in following) < 3:
            break
        frequency = np.mean([2.0 / (each[2] - each[0]) for each in following])
        stage_phase = 2.0 * np.pi * STAGES * np.interp(first, tap, np.arange(len(tap)))
        samples.append((first, frequency, stage_phase))
    if len(samples) < 8:
        raise RecordError(f"{len(samples)} clock periods after {settle * 1e9:.0f} ns, at least 8 needed")
    time, frequency, stage_phase = (np.array(values) for values in zip(*samples))
    advance = np.diff(stage_phase) / (2.0 * np.pi)
    slip = float(np.sum(advance - np.round(np.median(advance))))

    # A line in time takes up what is left of the start-up.
    basis = np.column_stack((np.ones_like(time), time - time[0], np.sin(stage_phase), np.cos(stage_phase)))
    coefficients, _, _, _ = np.linalg.lstsq(basis, frequency, rcond=None)
    residual = frequency - basis @ coefficients
    return {
        "slip_frequency_mhz": float(np.mean(frequency)) / 1e6,
        "slip_stage_cycles": abs(slip),
        "slip_pull_khz": float(np.hypot(coefficients[2], coefficients[3])) / 1e3,
        "slip_residual_khz": float(np.sqrt(np.mean(residual ** 2))) / 1e3,
    }


def table(loaded, window=WINDOW_S):
    """Every level as a Markdown row, with its offset from twice the clock and from the ring's line."""
    rings, period = gather(loaded, window)
    target = 2.0 / period
    rows = ["| Ring | Run | Window end (ns) | vd (mV) | f - 2 fclk (kHz) | From line (kHz) | Phase (rad) |",
            "|---|---|---|---|---|---|---|"]
    for name in ("p", "n"):
        points = sorted(rings[name])
        vd, frequency = (np.array(values) for values in list(zip(*points))[:2])
        slope, intercept, _ = line_fit(vd, frequency)
        for vd_level, frequency_level, phase, stop, run_index in points:
            rows.append(f"| {name.upper()} | {run_index} | {stop * 1e9:.0f} | {vd_level * 1e3:.4f} "
                        f"| {(frequency_level - target) / 1e3:.2f} "
                        f"| {(frequency_level - slope * vd_level - intercept) / 1e3:.2f} | {phase:.2f} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--centres", action="store_true", help="print each ring's vd at twice the clock")
    parser.add_argument("--table", action="store_true", help="print every level as a Markdown table")
    parser.add_argument("--slip", action="store_true", help="print the stage pull of a ring held at one level")
    arguments = parser.parse_args()
    if arguments.table:
        print(table(records(arguments.folder)))
        return
    if arguments.slip:
        loaded = records(arguments.folder)
        if len(loaded) != 1:
            raise RecordError(f"{len(loaded)} records, one expected")
        figures = stage_slip(loaded[0])
        for name, value in figures.items():
            report(name, value)
        return
    figures = (centres if arguments.centres else measure)(records(arguments.folder))
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    run(main)
