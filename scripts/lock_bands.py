#!/usr/bin/env python3
"""Lock bands of the model's rings under the clock's pull, over the input range."""

import argparse
import math
import os
from fractions import Fraction

import numpy as np

from ringmeas import RecordError, report, run

CLOCK_HZ = 50e6
RANGE_V = (-0.1, 0.1)
STEP_V = 0.01e-3
LARGEST_DENOMINATOR = 30
SWEEP_PHASES = 256
EDGE_PHASES = 4096
EDGE_HALVINGS = 24
BATCH = 2000
RINGS = ("p", "n")
HARMONICS = (1, 15)

CUBIC_NAMES = ("idle_{}_hz", "gain_{}_hz_v", "curve2_{}_hz_v2", "curve3_{}_hz_v3")
PULL_NAMES = ("pull1_{}_hz", "pull1_{}_rad", "pull15_{}_hz", "pull15_{}_rad")


# PARAMETER FILES
def read_pairs(lines, source):
    values = {}
    for number, line in lines:
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"{source}:{number}: not a name and a value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise RecordError(f"{source}:{number}: {fields[1]} is not a number") from None
    return values


def content_lines(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    with open(path) as handle:
        return [(number, line.strip()) for number, line in enumerate(handle, start=1)
                if line.strip() and not line.lstrip().startswith("#")]


def read_tuning(path):
    """Each ring's cubic in vd, from a model parameter file."""
    values = read_pairs(content_lines(path), path)
    if values.get("cubic_low_v", RANGE_V[0]) > RANGE_V[0] or values.get("cubic_high_v", RANGE_V[1]) < RANGE_V[1]:
        raise RecordError(f"{path}: the cubic does not cover vd = {RANGE_V[0]} to {RANGE_V[1]} V")
    cubics = {}
    for ring in RINGS:
        names = [name.format(ring) for name in CUBIC_NAMES]
        missing = [name for name in names if name not in values]
        if missing:
            raise RecordError(f"{path}: no {', '.join(missing)}")
        cubics[ring] = tuple(values[name] for name in names)
    return cubics


def pull_blocks(path):
    """{corner: [(line number, line)]} of a pull file, whose blocks start with [corner]."""
    blocks = {}
    corner = None
    for number, line in content_lines(path):
        if line.startswith("[") and line.endswith("]"):
            corner = line[1:-1].strip()
            if corner in blocks:
                raise RecordError(f"{path}:{number}: corner {corner} twice")
            blocks[corner] = []
        elif corner is None:
            raise RecordError(f"{path}:{number}: a value before the first [corner]")
        else:
            blocks[corner].append((number, line))
    return blocks


def read_pull(path, corner):
    """Each ring's (first harmonic Hz, rad, fifteenth harmonic Hz, rad) at one corner."""
    blocks = pull_blocks(path)
    if corner not in blocks:
        raise RecordError(f"{path}: no block for corner {corner}")
    values = read_pairs(blocks[corner], path)
    known = {name.format(ring) for name in PULL_NAMES for ring in RINGS}
    unknown = sorted(set(values) - known)
    if unknown:
        raise RecordError(f"{path}: unknown {', '.join(unknown)} in [{corner}]")
    missing = sorted(known - set(values))
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)} in [{corner}]")
    return {ring: tuple(values[name.format(ring)] for name in PULL_NAMES) for ring in RINGS}


def pull_lines(path, corner):
    """The corner's block as model parameter lines, to be added to the model's own file."""
    pull = read_pull(path, corner)
    return [f"{name.format(ring)} {value:.6e}" for ring in RINGS for name, value in zip(PULL_NAMES, pull[ring])]


# PHASE MAP
class Ring:
    """theta[n + 1] = theta[n] + T (f(vd) + pull(theta[n])), theta in ring cycles at the rising clock edges,
    as the model's advance() integrates it."""

    def __init__(self, cubic, pull, clock_hz=CLOCK_HZ):
        self.cubic = np.array(cubic, dtype=float)
        self.first_hz, self.first_rad, self.fifteenth_hz, self.fifteenth_rad = pull
        self.period = 1.0 / clock_hz
        self.reach_hz = abs(self.first_hz) + abs(self.fifteenth_hz)
        slope = 2.0 * math.pi * self.period * (abs(self.first_hz) + 15.0 * abs(self.fifteenth_hz))
        if slope >= 1.0:
            raise RecordError(f"a pull of {self.first_hz:.4g} and {self.fifteenth_hz:.4g} Hz folds the phase map, "
                              "so its lock bands cannot be sized")

    def frequency(self, vd):
        return np.polyval(self.cubic[::-1], vd)

    def pull_hz(self, theta):
        return (self.first_hz * np.cos(2.0 * np.pi * theta + self.first_rad)
                + self.fifteenth_hz * np.cos(30.0 * np.pi * theta + self.fifteenth_rad))

    def advance(self, theta, frequency, clocks):
        for _ in range(clocks):
            theta = theta + self.period * (frequency + self.pull_hz(theta))
        return theta

    def locked(self, frequency, ratio, phases):
        """Whether the ring can lock to ratio (cycles a clock) at each frequency: some phase returns to itself
        after q clocks and p cycles, which for a monotone circle map is a rotation number of exactly p/q."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        start = np.arange(phases) / phases
        result = np.zeros(len(frequency), dtype=bool)
        for first in range(0, len(frequency), BATCH):
            part = frequency[first:first + BATCH, None]
            theta = self.advance(np.broadcast_to(start, (len(part), phases)), part, ratio.denominator)
            gap = theta - start - ratio.numerator
            result[first:first + BATCH] = (gap.min(axis=1) <= 0.0) & (gap.max(axis=1) >= 0.0)
        return result

    def ratios_near(self, frequency, largest=LARGEST_DENOMINATOR):
        """Every p/q with q up to largest that the pull could hold the ring at, for one frequency. The pull
        averages to at most reach_hz over any orbit."""
        low = (frequency - self.reach_hz) * self.period
        high = (frequency + self.reach_hz) * self.period
        found = set()
        for denominator in range(1, largest + 1):
            for numerator in range(math.ceil(low * denominator), math.floor(high * denominator) + 1):
                found.add(Fraction(numerator, denominator))
        return found


# SWEEP
def inverse(ring, frequency, low=RANGE_V[0], high=RANGE_V[1]):
    """vd where the ring's cubic meets frequency, by halving within the range."""
    ascending = ring.frequency(high) > ring.frequency(low)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (ring.frequency(middle) < frequency) == ascending:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def grid(ring, step=STEP_V, largest=LARGEST_DENOMINATOR):
    """A uniform grid over the range, plus the vd of every p/q point inside it, where each band is centred
    when the pull has no mean."""
    count = int(round((RANGE_V[1] - RANGE_V[0]) / step))
    points = list(RANGE_V[0] + step * np.arange(count + 1))
    ends = sorted(ring.frequency(np.array(RANGE_V)))
    for denominator in range(1, largest + 1):
        for numerator in range(math.ceil(ends[0] * ring.period * denominator),
                               math.floor(ends[1] * ring.period * denominator) + 1):
            if math.gcd(numerator, denominator) == 1:
                points.append(inverse(ring, numerator / denominator / ring.period))
    return np.unique(points)


def classify(ring, vd, largest=LARGEST_DENOMINATOR, phases=SWEEP_PHASES):
    """The ratio each grid point locks to, or None."""
    frequency = ring.frequency(vd)
    candidates = {}
    for index, value in enumerate(frequency):
        for ratio in ring.ratios_near(value, largest):
            candidates.setdefault(ratio, []).append(index)
    labels = [None] * len(vd)
    for ratio, indices in candidates.items():
        indices = np.array(indices)
        for index in indices[ring.locked(frequency[indices], ratio, phases)]:
            labels[index] = ratio
    return labels


def edge(ring, ratio, inside, outside, phases=EDGE_PHASES, halvings=EDGE_HALVINGS):
    for _ in range(halvings):
        middle = 0.5 * (inside + outside)
        if ring.locked(ring.frequency(middle), ratio, phases)[0]:
            inside = middle
        else:
            outside = middle
    return inside


def ring_bands(ring, step=STEP_V, largest=LARGEST_DENOMINATOR):
    """(ratio, lower vd, upper vd) of every band the sweep finds, its edges refined by halving."""
    monotone = np.diff(ring.frequency(np.linspace(*RANGE_V, 2001)))
    if not (np.all(monotone > 0) or np.all(monotone < 0)):
        raise RecordError("a ring's tuning is not monotone over the input range")
    vd = grid(ring, step, largest)
    labels = classify(ring, vd, largest)
    bands = []
    index = 0
    while index < len(vd):
        ratio = labels[index]
        if ratio is None:
            index += 1
            continue
        last = index
        while last + 1 < len(vd) and labels[last + 1] == ratio:
            last += 1
        lower = vd[index] if index == 0 else edge(ring, ratio, vd[index], vd[index - 1])
        upper = vd[last] if last == len(vd) - 1 else edge(ring, ratio, vd[last], vd[last + 1])
        bands.append((ratio, lower, upper))
        index = last + 1
    return bands


def all_bands(cubics, pulls, step=STEP_V, largest=LARGEST_DENOMINATOR, clock_hz=CLOCK_HZ):
    rows = []
    for name in RINGS:
        ring = Ring(cubics[name], pulls[name], clock_hz)
        for ratio, lower, upper in ring_bands(ring, step, largest):
            rows.append({"ring": name, "ratio": ratio, "lower_v": lower, "upper_v": upper,
                         "width_v": upper - lower, "clock_fifteenths": float(ratio * 15)})
    return rows


def widest(rows):
    if not rows:
        return {"dead_band_mv": 0.0, "lock_bands": 0}
    top = max(rows, key=lambda row: row["width_v"])
    return {"dead_band_mv": 1e3 * top["width_v"],
            "dead_band_vd_mv": 0.5e3 * (top["lower_v"] + top["upper_v"]),
            "dead_band_clock_fifteenths": top["clock_fifteenths"],
            "lock_bands": len(rows)}


def dead_band_mv(parameters, pull, corner):
    """Widest lock band in mV of vd, from a model parameter file and the corner's block of a pull file."""
    return widest(all_bands(read_tuning(parameters), read_pull(pull, corner)))["dead_band_mv"]


def table(rows, floor_mv=1e-4):
    lines = ["| Ring | Ratio (cycles a clock) | k/15 | Lower vd (mV) | Upper vd (mV) | Width (mV) |",
             "|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: (row["ring"], row["lower_v"])):
        if 1e3 * row["width_v"] < floor_mv:
            continue
        lines.append(f"| {row['ring'].upper()} | {row['ratio']} | {row['clock_fifteenths']:.4g} "
                     f"| {1e3 * row['lower_v']:.4f} | {1e3 * row['upper_v']:.4f} | {1e3 * row['width_v']:.4f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Size every lock band of the model at one corner.")
    parser.add_argument("parameters", help="model parameter file written by the model bench")
    parser.add_argument("pull", help="pull file written by make dead-band")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="block of the pull file")
    parser.add_argument("--table", action="store_true", help="list every band of 0.1 uV or more")
    parser.add_argument("--lines", action="store_true", help="print the corner's pull as model parameter lines")
    arguments = parser.parse_args()
    if not arguments.corner:
        raise RecordError("no corner: give --corner or set SIGNOFF_CORNER")
    if arguments.lines:
        print("\n".join(pull_lines(arguments.pull, arguments.corner)))
        return
    rows = all_bands(read_tuning(arguments.parameters), read_pull(arguments.pull, arguments.corner))
    if arguments.table:
        print(table(rows))
    for name, value in widest(rows).items():
        report(name, value)


if __name__ == "__main__":
    run(main)
