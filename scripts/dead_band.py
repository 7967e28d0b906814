#!/usr/bin/env python3
"""Clock pull on each ring, from transistor runs of the converter held near a k/15 point."""

import argparse
import glob
import math
import os

import numpy as np

import lock_bands
from ringmeas import STAGES, RecordError, column, crossings, read_record, report, run

RECORD = "dead_band.dat"
STATES = 2 * STAGES
RINGS = ("p", "n")
HARMONICS = (1, STAGES)
SETTLE_S = 60e-9
MINIMUM_CLOCKS = 12

# A run enters a ring's fit when the ring's phase slips through most of a period of the pull, and does so slowly
# enough that the pull it feels is the one that would hold it at the k/15 point.
LEAST_SLIP = 0.75           # periods of the pull over the run
MOST_SLIP = 0.25            # periods of the pull a clock, about 830 kHz from the point

# Levels for make dead-band, in kHz off a k/15 point: both rings near the aim on each side of vd = 0, and the
# ring whose point lies nearest vd = 0 bracketed by one more run at tt.
AIM_HZ = 275e3
SEARCH_V = (-0.035, 0.035)
SEARCH_STEP_V = 0.1e-3

# Hold runs: the judged window is the second half of the run.
BESIDE_V = 0.05e-3


# RECORDS
def records(folder):
    paths = sorted(glob.glob(os.path.join(folder, "**", RECORD), recursive=True))
    if not paths:
        raise RecordError(f"{folder}: no {RECORD}")
    return [(os.path.basename(os.path.dirname(path)), read_record(path)) for path in paths]


def clock_edges(record):
    time = column(record, "time")
    clock = column(record, "clock")
    edges = crossings(time, clock, 0.5 * (np.max(clock) + np.min(clock)))
    if len(edges) < 2:
        raise RecordError("fewer than two clock edges")
    return edges


def ring_phase(record, ring, start):
    """Edge times of the ring's 15 taps after start, and the ring's state in states, unwrapped. A tap's edge
    that enters its ones enters state tap + 1, and its other edge state tap + 16, odd taps being inverted."""
    time = column(record, "time")
    level = 0.5 * float(np.median(column(record, "supply")))
    times, labels = [], []
    for tap in range(STAGES):
        node = column(record, f"t{ring}{tap}")
        for rising in (True, False):
            edges = crossings(time, node, level, rising)
            edges = edges[edges >= start]
            entering = rising == (tap % 2 == 0)
            times.append(edges)
            labels.append(np.full(len(edges), (tap + 1 + (0 if entering else STAGES)) % STATES))
    times = np.concatenate(times)
    labels = np.concatenate(labels)
    if len(times) < 2 * STATES:
        raise RecordError(f"ring {ring}: {len(times)} tap edges after {start * 1e9:.0f} ns")
    order = np.argsort(times)
    times, labels = times[order], labels[order]
    steps = np.diff(labels) % STATES
    if np.any(steps != 1):
        raise RecordError(f"ring {ring}: tap edges out of order at {times[1:][steps != 1][0] * 1e9:.3f} ns")
    return times, labels[0] + np.arange(len(times), dtype=float)


def clock_samples(record, ring, settle=SETTLE_S):
    """At each rising clock edge after settle: its time, the ring's phase in cycles, and the ring's mean
    frequency over the clock that follows."""
    times, states = ring_phase(record, ring, settle)
    clock = clock_edges(record)
    clock = clock[(clock >= times[0]) & (clock <= times[-1])]
    if len(clock) < MINIMUM_CLOCKS + 1:
        raise RecordError(f"ring {ring}: {len(clock) - 1} clocks after {settle * 1e9:.0f} ns, "
                          f"at least {MINIMUM_CLOCKS} needed")
    theta = np.interp(clock, times, states) / STATES
    return clock[:-1], theta[:-1], np.diff(theta) / np.diff(clock), float(np.mean(np.diff(clock)))


def mean_over(record, name, start, stop):
    time = column(record, "time")
    inside = (time >= start) & (time <= stop)
    return float(np.mean(column(record, name)[inside]))


# FIT
def harmonic_columns(theta):
    columns = []
    for harmonic in HARMONICS:
        columns += [np.cos(2.0 * np.pi * harmonic * theta), np.sin(2.0 * np.pi * harmonic * theta)]
    return columns


def fit_pull(runs):
    """Least squares over the runs of one ring: an offset and a drift in time for each run, and the first and
    fifteenth harmonics of the phase shared by all. Returns the pull as the model takes it, amplitude times
    cos(2 pi h theta + angle), its standard errors, each run's free-running frequency at the middle of its window,
    and the residual."""
    count = len(runs)
    if count == 0:
        raise RecordError("no run to fit")
    rows = []
    values = []
    for index, (when, theta, frequency) in enumerate(runs):
        middle = 0.5 * (when[0] + when[-1])
        own = np.zeros((len(when), 2 * count))
        own[:, 2 * index] = 1.0
        own[:, 2 * index + 1] = (when - middle) * 1e6
        rows.append(np.column_stack([own] + harmonic_columns(theta)))
        values.append(frequency)
    basis = np.vstack(rows)
    values = np.concatenate(values)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1] or len(values) <= basis.shape[1]:
        raise RecordError("the phases do not spread round the pull's period, so the fit is not determined")
    residual = values - basis @ coefficients
    variance = float(residual @ residual) / (len(values) - basis.shape[1])
    covariance = variance * np.linalg.inv(basis.T @ basis)
    result = {"residual_hz": math.sqrt(float(np.mean(residual ** 2))),
              "free_hz": [float(coefficients[2 * index]) for index in range(count)],
              "drift_hz_per_us": [float(coefficients[2 * index + 1]) for index in range(count)]}
    for position, harmonic in enumerate(HARMONICS):
        first = 2 * count + 2 * position
        cosine, sine = coefficients[first], coefficients[first + 1]
        amplitude = math.hypot(cosine, sine)
        # c cos x + s sin x = A cos(x + angle) with A cos(angle) = c and A sin(angle) = -s
        gradient = np.array([cosine, sine]) / amplitude if amplitude > 0 else np.zeros(2)
        spread = covariance[first:first + 2, first:first + 2]
        result[f"pull{harmonic}_hz"] = amplitude
        result[f"pull{harmonic}_rad"] = math.atan2(-sine, cosine)
        result[f"pull{harmonic}_error_hz"] = math.sqrt(max(float(gradient @ spread @ gradient), 0.0))
    return result


# ONE CORNER
def ring_runs(loaded, settle=SETTLE_S):
    """Per ring, per run: the clock samples and where the ring sits against its nearest k/15 point."""
    table = {ring: [] for ring in RINGS}
    periods = []
    for name, record in loaded:
        for ring in RINGS:
            when, theta, frequency, period = clock_samples(record, ring, settle)
            periods.append(period)
            mean_hz = (theta[-1] - theta[0]) / (when[-1] - when[0])
            fifteenths = int(round(STAGES * mean_hz * period))
            slip = STAGES * (theta[-1] - theta[0]) - fifteenths * (len(theta) - 1)
            table[ring].append({
                "run": name, "when": when, "theta": theta, "frequency": frequency, "period": period,
                "vd": mean_over(record, "vd", when[0], when[-1]),
                "fifteenths": fifteenths,
                "offset_hz": mean_hz - fifteenths / (STAGES * period),
                "slip": slip,
                "slip_per_clock": slip / (len(theta) - 1),
            })
    if max(periods) - min(periods) > 1e-6 * np.mean(periods):
        raise RecordError("the records disagree on the clock period")
    return table


def usable(entry):
    return abs(entry["slip"]) >= LEAST_SLIP and abs(entry["slip_per_clock"]) <= MOST_SLIP


def measure(loaded, settle=SETTLE_S):
    """Figures of one corner's runs, and each ring's fitted pull."""
    table = ring_runs(loaded, settle)
    figures = {}
    pulls = {}
    for ring in RINGS:
        entries = table[ring]
        for index, entry in enumerate(entries):
            figures[f"run{index}_vd_mv"] = 1e3 * entry["vd"]
            figures[f"run{index}_{ring}_clock_fifteenths"] = entry["fifteenths"]
            figures[f"run{index}_{ring}_offset_khz"] = entry["offset_hz"] / 1e3
            figures[f"run{index}_{ring}_slip_periods"] = entry["slip"]
        chosen = [entry for entry in entries if usable(entry)]
        if not chosen:
            raise RecordError(f"ring {ring}: no run slips through the pull slowly "
                              f"({LEAST_SLIP} to {MOST_SLIP} periods a clock)")
        fit = fit_pull([(entry["when"], entry["theta"], entry["frequency"]) for entry in chosen])
        pulls[ring] = fit
        figures[f"fitted_runs_{ring}"] = len(chosen)
        for harmonic in HARMONICS:
            figures[f"pull{harmonic}_{ring}_khz"] = fit[f"pull{harmonic}_hz"] / 1e3
            figures[f"pull{harmonic}_{ring}_error_khz"] = fit[f"pull{harmonic}_error_hz"] / 1e3
            figures[f"pull{harmonic}_{ring}_rad"] = fit[f"pull{harmonic}_rad"]
        figures[f"fit_residual_{ring}_khz"] = fit["residual_hz"] / 1e3
        for entry, free in zip(chosen, fit["free_hz"]):
            entry["free_hz"] = free
        point = k_point(chosen)
        if point is not None:
            figures[f"point_{ring}_mv"] = 1e3 * point[0]
            figures[f"point_{ring}_clock_fifteenths"] = point[1]
    return figures, pulls


def k_point(entries):
    """vd of the ring's k/15 point, where two fitted runs near the same point lie on either side of it."""
    for first in entries:
        for second in entries:
            if first["fifteenths"] != second["fifteenths"] or first["vd"] >= second["vd"]:
                continue
            target = first["fifteenths"] / (STAGES * first["period"])
            below = first["free_hz"] - target
            above = second["free_hz"] - target
            if below * above < 0:
                share = below / (below - above)
                return first["vd"] + share * (second["vd"] - first["vd"]), first["fifteenths"]
    return None


# PULL FILE
def write_pull(path, corners):
    """corners: [(name, figures, pulls)]."""
    lines = ["# Generated by make dead-band (scripts/dead_band.py --pull) from transistor runs of megring_adc "
             "with a package lead on every supply pin. Do not edit.",
             "# One block a corner, read by scripts/lock_bands.py. The model adds each ring's pull to its frequency",
             "# as pull1 cos(2 pi theta + pull1_rad) + pull15 cos(2 pi 15 theta + pull15_rad), theta in cycles at",
             "# the last rising clock edge."]
    for name, figures, pulls in corners:
        lines.append("")
        lines.append(f"[{name}]")
        for ring in RINGS:
            errors = ", ".join(f"pull{harmonic} +-{pulls[ring][f'pull{harmonic}_error_hz'] / 1e3:.2f} kHz"
                               for harmonic in HARMONICS)
            lines.append(f"# ring {ring.upper()}: {figures[f'fitted_runs_{ring}']} runs fitted, {errors}, "
                         f"residual {pulls[ring]['residual_hz'] / 1e3:.2f} kHz rms")
        for ring in RINGS:
            for harmonic in HARMONICS:
                lines.append(f"pull{harmonic}_{ring}_hz {pulls[ring][f'pull{harmonic}_hz']:.6e}")
                lines.append(f"pull{harmonic}_{ring}_rad {pulls[ring][f'pull{harmonic}_rad']:.6f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# LEVELS
def offsets(ring, vd, period):
    frequency = ring.frequency(vd)
    fifteenths = np.round(STAGES * frequency * period)
    return frequency - fifteenths / (STAGES * period), fifteenths


def levels(parameters, clock_hz=lock_bands.CLOCK_HZ):
    """vd levels for one corner from the model's tuning: on each side of vd = 0 the one where both rings run
    nearest AIM_HZ off a k/15 point, and one more on the far side of the k/15 point nearest vd = 0, so that two
    runs bracket it."""
    cubics = lock_bands.read_tuning(parameters)
    period = 1.0 / clock_hz
    rings = {name: lock_bands.Ring(cubics[name], (0.0, 0.0, 0.0, 0.0), clock_hz) for name in RINGS}
    vd = np.arange(SEARCH_V[0], SEARCH_V[1] + SEARCH_STEP_V / 2, SEARCH_STEP_V)
    miss = np.max([np.abs(np.abs(offsets(rings[name], vd, period)[0]) - AIM_HZ) for name in RINGS], axis=0)
    below = vd[vd < 0][np.argmin(miss[vd < 0])]
    above = vd[vd > 0][np.argmin(miss[vd > 0])]

    points = []
    for name, ring in rings.items():
        ends = sorted(ring.frequency(np.array(SEARCH_V)))
        for fifteenths in range(math.ceil(STAGES * ends[0] * period), math.floor(STAGES * ends[1] * period) + 1):
            points.append((abs(lock_bands.inverse(ring, fifteenths / (STAGES * period), *SEARCH_V)), name,
                           fifteenths))
    _, name, fifteenths = min(points)
    point = lock_bands.inverse(rings[name], fifteenths / (STAGES * period), *SEARCH_V)
    near = min((below, above), key=lambda level: abs(level - point))
    return {"level_low_v": below, "level_high_v": above, "bracket_v": 2.0 * point - near,
            "point_v": point, "point_ring_n": 1.0 if name == "n" else 0.0, "point_clock_fifteenths": fifteenths}


# HOLD RUNS
def hold(loaded, settle=SETTLE_S):
    """Each ring of a long run at one level: over the last whole multiple of 15 clocks within the second half,
    its mean frequency against its nearest k/15 point and the periods of the pull it slipped through."""
    if len(loaded) != 1:
        raise RecordError(f"{len(loaded)} records, one expected")
    _, record = loaded[0]
    figures = {}
    for ring in RINGS:
        when, theta, _, period = clock_samples(record, ring, settle)

        # Whole turns of a locked ring's orbit, which repeats every 15 clocks or a divisor of it
        clocks = (len(when) // 2) // STAGES * STAGES
        if clocks == 0:
            raise RecordError(f"ring {ring}: fewer than {2 * STAGES} clocks to judge")
        when, theta = when[-clocks - 1:], theta[-clocks - 1:]
        span = when[-1] - when[0]
        mean_hz = (theta[-1] - theta[0]) / span
        fifteenths = int(round(STAGES * mean_hz * period))
        drift = STAGES * theta - fifteenths * np.arange(len(theta))
        figures[f"hold_{ring}_clock_fifteenths"] = fifteenths
        figures[f"hold_{ring}_offset_hz"] = mean_hz - fifteenths / (STAGES * period)
        figures[f"hold_{ring}_slip_periods"] = float(drift[-1] - drift[0])
        figures[f"hold_{ring}_swing_periods"] = float(np.max(drift) - np.min(drift))
        figures[f"hold_{ring}_window_us"] = span * 1e6
    figures["hold_vd_mv"] = 1e3 * mean_over(record, "vd", settle, column(record, "time")[-1])
    return figures


def main():
    parser = argparse.ArgumentParser(description="Clock pull on each ring from make dead-band's runs.")
    parser.add_argument("folders", nargs="*", help="one corner's run folders, or CORNER=FOLDER with --pull")
    parser.add_argument("--pull", metavar="FILE", help="write the pull file from CORNER=FOLDER arguments")
    parser.add_argument("--levels", metavar="PARAMS", help="print the levels to run from a model parameter file")
    parser.add_argument("--hold", action="store_true", help="judge one long run at one level")
    arguments = parser.parse_args()
    if arguments.levels:
        for name, value in levels(arguments.levels).items():
            report(name, value)
        return
    if arguments.pull:
        corners = []
        for argument in arguments.folders:
            if "=" not in argument:
                raise RecordError(f"{argument}: CORNER=FOLDER expected")
            name, folder = argument.split("=", 1)
            figures, pulls = measure(records(folder))
            corners.append((name, figures, pulls))
        if not corners:
            raise RecordError("no corner given")
        write_pull(arguments.pull, corners)
        return
    loaded = [entry for folder in arguments.folders for entry in records(folder)]
    if not loaded:
        raise RecordError("no folder given")
    figures = hold(loaded) if arguments.hold else measure(loaded)[0]
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    run(main)
