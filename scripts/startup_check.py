#!/usr/bin/env python3
"""Start-up time to one clean wavefront in each ring after the supply reaches 90%."""

import os
import sys

import numpy as np

from ringmeas import STAGES, RecordError, column, crossings, read_record, report, run, signoff_dir

ALIVE_WINDOW_S = 50e-9
ALIVE_EDGES = 3
LOGIC_SUPPLY_V = 0.4    # taps are read as logic from this supply up
PARKED = np.arange(STAGES) % 2 == 0   # node 0 held high, the others alternating


def ring_bits(record, ring):
    """Logic level of each tap, stage by stage and sample by sample."""
    supply = column(record, "vdd")
    return np.array([column(record, f"{ring}{stage}") > 0.5 * supply for stage in range(STAGES)])


def wavefronts(record, ring):
    """Stages whose output still equals their input, sample by sample."""
    bits = ring_bits(record, ring)
    previous = np.roll(bits, 1, axis=0)
    return np.sum(bits == previous, axis=0)


def settle_time(record, ring):
    """First time after which the ring holds exactly one wavefront and keeps running."""
    time = column(record, "time")
    count = wavefronts(record, ring)
    edges = crossings(time, column(record, f"{ring}0"), 0.5 * float(column(record, "vdd")[-1]))
    if np.sum(edges > time[-1] - ALIVE_WINDOW_S) < ALIVE_EDGES:
        raise RecordError(f"ring {ring} is not running at the end of the record")
    bad = np.nonzero(count != 1)[0]
    if len(bad) == 0:
        return time[0], 1
    if bad[-1] == len(time) - 1:
        return None, int(count[-1])
    return time[bad[-1] + 1], 1


def supply_90(record):
    time = column(record, "time")
    supply = column(record, "vdd")
    target = 0.9 * supply[-1]
    reached = np.nonzero(supply >= target)[0]
    if len(reached) == 0:
        raise RecordError("the supply never reaches 90%")
    return time[reached[0]]


def reset_edges(record):
    """Tap edges of both rings while rst_n is low and the supply is high enough to read the taps.

    Every tap edge counts once the ring has first parked with its wavefront at node 0. Before that the
    unbiased nodes settle into the parked word, and only a fall of tap 0 after it first reads high
    counts, because the start device must hold node 0.
    """
    supply = column(record, "vdd")
    reset = (column(record, "rst_n") < 0.5 * supply) & (supply >= LOGIC_SUPPLY_V)
    if not np.any(reset):
        raise RecordError("rst_n is never low once the supply is up")
    judged = reset[1:] & reset[:-1]
    after = np.arange(len(supply) - 1)
    edges = 0
    for ring in ("tp", "tn"):
        bits = ring_bits(record, ring)
        counted = np.zeros(len(supply) - 1, dtype=bool)
        parked = np.all(bits == PARKED[:, None], axis=0) & reset
        if np.any(parked):
            counted = judged & (after >= np.argmax(parked))
            edges += int(np.sum(np.sum(bits[:, 1:] != bits[:, :-1], axis=0)[counted]))
        high = bits[0] & reset
        if np.any(high):
            falls = bits[0, :-1] & ~bits[0, 1:] & judged & (after >= np.argmax(high))
            edges += int(np.sum(falls & ~counted))
    return edges


def measure(record):
    start = supply_90(record)
    worst = 0.0
    for ring in ("tp", "tn"):
        settled, count = settle_time(record, ring)
        if settled is None:
            raise RecordError(f"ring {ring} ends with {count} wavefronts")
        worst = max(worst, settled - start)
    return worst * 1e6


def main():
    folder = signoff_dir(sys.argv)
    record = read_record(os.path.join(folder, "startup.dat"))
    report("startup_us", measure(record))
    report("reset_edges", reset_edges(record))

    tied = os.path.join(folder, "startup_tied.dat")
    record = read_record(tied)
    start = supply_90(record)
    for ring in ("tp", "tn"):
        settled, count = settle_time(record, ring)
        report(f"tied_wavefronts_{ring[1]}", count)
        if settled is not None:
            report(f"startup_tied_{ring[1]}_us", max(0.0, settled - start) * 1e6)


if __name__ == "__main__":
    run(main)
