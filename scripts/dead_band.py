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
CENTROID_LAG = 0.125        # (0.5 + 1.5 + ... + 14.5) / 30 / 30
MINIMUM_CLOCKS = 12

# A run enters a ring's fit when the ring's phase slips through most of a period of the pull, and does so slowly
# enough that the falling clock edge still meets the same part of the pull as it would at the k/15 point.
LEAST_SLIP = 0.75           # periods of the pull over the run
MOST_SLIP = 0.15            # periods of the pull a clock, 500 kHz from the point

# Levels for make dead-band: two vd where both rings run within AIM_HZ +- LEVEL_MISS_HZ of a k/15 point, each ring
# near an even k in one run and an odd k in the other. Where the idle frequency lies near a k/15 point or midway
# between two, no vd holds both rings near one, and each ring gets its own level near its k/15 point nearest
# vd = 0. At tt one more run lies on the far side of the k/15 point nearest vd = 0.
AIM_HZ = 275e3
LEVEL_MISS_HZ = 150e3
SEARCH_V = (-0.035, 0.035)
SEARCH_STEP_V = 0.1e-3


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
    """Edge times of the ring's 15 taps after start, in the order of the ring's phase, and that phase in states.
    A tap's edge that enters its ones enters state tap + 1, and its other edge state tap + 16, odd taps being
    inverted.

    The edges are ordered by state and not by time, because the counters load tap 0's buffer and at ss_cold its
    falling edge comes a few picoseconds after tap 1's rising edge, which follows it in the ring."""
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
    turns = times[0]
    times = np.concatenate(times)
    labels = np.concatenate(labels)
    if len(turns) < 3:
        raise RecordError(f"ring {ring}: {len(turns)} turns after {start * 1e9:.0f} ns")

    # Whole turns from a line through tap 0's rising edges, then each edge's state from its label
    slope, intercept = np.polyfit(turns, np.arange(len(turns)), 1)
    coarse = 1.0 + STATES * (slope * times + intercept)
    states = labels + STATES * np.round((coarse - labels) / STATES)
    order = np.argsort(states, kind="stable")
    times, states = times[order], states[order]
    if np.any(np.diff(states) != 1):
        place = times[1:][np.diff(states) != 1][0]
        raise RecordError(f"ring {ring}: a tap edge missing or doubled near {place * 1e9:.3f} ns")
    spacing = (times[-1] - times[0]) / (len(times) - 1)
    if np.any(np.diff(times) < -0.5 * spacing):
        place = times[1:][np.diff(times) < -0.5 * spacing][0]
        raise RecordError(f"ring {ring}: tap edges out of order near {place * 1e9:.3f} ns")
    return times, states


def clock_samples(record, ring, settle=SETTLE_S):
    """At each rising clock edge after settle: its time, the ring's phase in cycles, and the ring's mean
    frequency over the clock that follows.

    The phase at an edge comes from the 30 tap edges centred on it, one of each, so that the taps' own delays,
    which differ by a few picoseconds, add the same constant at every clock. Interpolating between the two
    nearest tap edges reads those delays, and the supply's ringing after each clock edge, as pull."""
    times, states = ring_phase(record, ring, settle)
    mean_hz = (states[-1] - states[0]) / (times[-1] - times[0]) / STATES
    clock = clock_edges(record)
    period = (clock[-1] - clock[0]) / (len(clock) - 1)
    first = np.searchsorted(np.sort(times), clock) - STAGES
    clock = clock[(first >= 0) & (first + STATES <= len(times))]
    first = first[(first >= 0) & (first + STATES <= len(times))]
    if len(clock) < MINIMUM_CLOCKS + 1:
        raise RecordError(f"ring {ring}: {len(clock) - 1} clocks after {settle * 1e9:.0f} ns, "
                          f"at least {MINIMUM_CLOCKS} needed")
    window = first[:, None] + np.arange(STATES)
    theta = (np.mean(states[window], axis=1) / STATES
             + mean_hz * (clock - np.mean(times[window], axis=1)))
    return clock[:-1], theta[:-1], np.diff(theta) / np.diff(clock), float(period)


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
        own = np.zeros((len(when) - 2, 2 * count))
        own[:, 2 * index] = 1.0
        own[:, 2 * index + 1] = (when[1:-1] - middle) * 1e6

        # The phase at an edge is read from edges half a turn either side of it, so a change of frequency at
        # the edge moves it by CENTROID_LAG / f times that change. Each clock's frequency then reads
        # CENTROID_LAG / (f T) of the second difference of the true ones, which takes about 5% off the first
        # harmonic, and the harmonics are filtered the same way before the fit.
        gain = CENTROID_LAG / (float(np.mean(frequency)) * float(np.mean(np.diff(when))))
        harmonics = [column[1:-1] + gain * (column[2:] - 2.0 * column[1:-1] + column[:-2])
                     for column in harmonic_columns(theta)]
        rows.append(np.column_stack([own] + harmonics))
        values.append(frequency[1:-1])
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
    if max(periods) - min(periods) > 1e-5 * np.mean(periods):
        raise RecordError("the records disagree on the clock period")
    return table


def usable(entry):
    return abs(entry["slip"]) >= LEAST_SLIP and abs(entry["slip_per_clock"]) <= MOST_SLIP


def parity(fifteenths):
    return "even" if fifteenths % 2 == 0 else "odd"


def measure(loaded, settle=SETTLE_S):
    """Figures of one corner's runs, and each ring's pull for the model.

    Both clock edges pull the ring. At an even k the falling edge meets the same part of the fifteen-fold
    pattern as the rising edge, and at an odd k the opposite part, so the pull is fitted apart for even and odd
    k. The model takes one pull a ring, and is given the larger of the two, which sizes the widest band."""
    table = ring_runs(loaded, settle)
    figures = {}
    for index, (_, record) in enumerate(loaded):
        time = column(record, "time")
        for name in ("supply", "digital"):
            values = column(record, name)[time >= settle]
            figures[f"run{index}_{name}_min_v"] = float(np.min(values))
            figures[f"run{index}_{name}_max_v"] = float(np.max(values))
    pulls = {}
    for ring in RINGS:
        entries = table[ring]
        for index, entry in enumerate(entries):
            figures[f"run{index}_vd_mv"] = 1e3 * entry["vd"]
            figures[f"run{index}_{ring}_clock_fifteenths"] = entry["fifteenths"]
            figures[f"run{index}_{ring}_offset_khz"] = entry["offset_hz"] / 1e3
            figures[f"run{index}_{ring}_slip_periods"] = entry["slip"]
        groups = {}
        for entry in entries:
            if usable(entry):
                groups.setdefault(parity(entry["fifteenths"]), []).append(entry)
        if not groups:
            raise RecordError(f"ring {ring}: no run slips through the pull slowly "
                              f"({LEAST_SLIP} periods over the run, at most {MOST_SLIP} a clock)")
        fits = {}
        for name, chosen in sorted(groups.items()):
            fit = fit_pull([(entry["when"], entry["theta"], entry["frequency"]) for entry in chosen])
            fit["runs"] = len(chosen)
            fits[name] = fit
            figures[f"fitted_runs_{ring}_{name}"] = len(chosen)
            for harmonic in HARMONICS:
                figures[f"pull{harmonic}_{ring}_{name}_khz"] = fit[f"pull{harmonic}_hz"] / 1e3
                figures[f"pull{harmonic}_{ring}_{name}_error_khz"] = fit[f"pull{harmonic}_error_hz"] / 1e3
                figures[f"pull{harmonic}_{ring}_{name}_rad"] = fit[f"pull{harmonic}_rad"]
            figures[f"fit_residual_{ring}_{name}_khz"] = fit["residual_hz"] / 1e3
            # Each run's free-running frequency from its own fit, because a joint fit shares one pull between
            # runs whose falling clock edges meet it a little apart
            for entry in chosen:
                entry["free_hz"] = fit_pull([(entry["when"], entry["theta"], entry["frequency"])])["free_hz"][0]
            point = k_point(chosen)
            if point is not None:
                figures[f"point_{ring}_mv"] = 1e3 * point[0]
                figures[f"point_{ring}_clock_fifteenths"] = point[1]
        larger = max(fits, key=lambda name: fits[name][f"pull{STAGES}_hz"])
        pulls[ring] = dict(fits[larger], parity=larger, fits=fits)
        figures[f"pull15_{ring}_even_k"] = 1.0 if larger == "even" else 0.0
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
    """corners: [(name, pulls)] from measure()."""
    lines = ["# Generated by make dead-band (scripts/dead_band.py --pull) from transistor runs of megring_adc "
             "with a package lead on every supply pin. Do not edit.",
             "# One block a corner, read by scripts/lock_bands.py. The model adds each ring's pull to its frequency",
             "# as pull1 cos(2 pi theta + pull1_rad) + pull15 cos(2 pi 15 theta + pull15_rad), theta in cycles at",
             "# the last rising clock edge. Each ring takes the larger of its pulls near even and odd k/15 points."]
    for name, pulls in corners:
        lines.append("")
        lines.append(f"[{name}]")
        for ring in RINGS:
            for group, fit in sorted(pulls[ring]["fits"].items()):
                lines.append(f"# ring {ring.upper()}, {group} k, {fit['runs']} run{'s' if fit['runs'] > 1 else ''}: "
                             + ", ".join(f"pull{harmonic} {fit[f'pull{harmonic}_hz'] / 1e3:.2f} "
                                         f"+-{fit[f'pull{harmonic}_error_hz'] / 1e3:.2f} kHz"
                                         for harmonic in HARMONICS)
                             + f", residual {fit['residual_hz'] / 1e3:.2f} kHz rms")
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


def nearest_point(ring, period):
    """(vd, k) of the ring's k/15 point nearest vd = 0 within the search range."""
    ends = sorted(ring.frequency(np.array(SEARCH_V)))
    points = []
    for fifteenths in range(math.ceil(STAGES * ends[0] * period), math.floor(STAGES * ends[1] * period) + 1):
        points.append((lock_bands.inverse(ring, fifteenths / (STAGES * period), *SEARCH_V), fifteenths))
    if not points:
        raise RecordError("no k/15 point within the search range")
    return min(points, key=lambda point: abs(point[0]))


def levels(parameters, clock_hz=lock_bands.CLOCK_HZ):
    """vd levels for one corner from the model's tuning."""
    cubics = lock_bands.read_tuning(parameters)
    period = 1.0 / clock_hz
    rings = {name: lock_bands.Ring(cubics[name], (0.0, 0.0, 0.0, 0.0), clock_hz) for name in RINGS}
    vd = np.arange(SEARCH_V[0], SEARCH_V[1] + SEARCH_STEP_V / 2, SEARCH_STEP_V)
    miss, odd = [], []
    for name in RINGS:
        offset, fifteenths = offsets(rings[name], vd, period)
        miss.append(np.abs(np.abs(offset) - AIM_HZ))
        odd.append(fifteenths % 2)

    # Every pair of levels that puts each ring near an even k once and an odd k once, and among pairs with the
    # same worst miss the one with the smaller sum
    worst = np.maximum(np.maximum.outer(miss[0], miss[0]), np.maximum.outer(miss[1], miss[1]))
    worst = np.maximum(worst, np.maximum.outer(miss[0], miss[1]))
    worst = np.maximum(worst, np.maximum.outer(miss[1], miss[0]))
    allowed = (odd[0][:, None] != odd[0][None, :]) & (odd[1][:, None] != odd[1][None, :])
    worst = np.where(allowed, worst, np.inf)
    total = np.add.outer(miss[0] + miss[1], miss[0] + miss[1])
    first, second = np.unravel_index(np.argmin(worst + 1e-3 * total), worst.shape)
    figures = {}
    if worst[first, second] <= LEVEL_MISS_HZ:
        low, high = sorted((vd[first], vd[second]))
        figures["level_miss_khz"] = worst[first, second] / 1e3
    else:
        own = []
        for ring in rings.values():
            point, _ = nearest_point(ring, period)
            slope = ring.frequency(point + 1e-4) - ring.frequency(point - 1e-4)
            toward = -np.sign(point) if point != 0 else 1.0
            own.append(point + toward * AIM_HZ / abs(slope / 2e-4))
        low, high = sorted(own)
        figures["level_miss_khz"] = 0.0

    nearest = [(nearest_point(ring, period), name) for name, ring in rings.items()]
    (point, fifteenths), name = min(nearest, key=lambda each: abs(each[0][0]))
    near = min((low, high), key=lambda level: abs(level - point))
    figures.update({"level_low_v": low, "level_high_v": high, "bracket_v": 2.0 * point - near, "point_v": point,
                    "point_ring_n": 1.0 if name == "n" else 0.0, "point_clock_fifteenths": fifteenths})
    return figures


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
            corners.append((name, measure(records(folder))[1]))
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
