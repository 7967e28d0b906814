#!/usr/bin/env python3
import os
import sys

import numpy as np

RECORD_NAME = "convert.dat"
TAPS = 15
STATES = 30
ODD_TAPS = 0x2AAA
WORD_CLOCKS = 32
STEP_BITS = 6
DATA_BITS = 16
FULL_SCALE = 17203          # word counts for a span of 16.8 states a clock
STATE_TOLERANCE = 2         # each ring is quantized on its own
RESET_GUARD_S = 1e-9
# The samplers take D about one setup time before their clock's mid-swing (sg13g2_dfrbpq_1, setup on
# the rising clock with the sharpest slews in the kit's typical Liberty), so the taps are read that early.
SAMPLE_LEAD_S = 0.11e-9


class CheckError(Exception):
    pass


# RECORD
# The bench writes convert.dat with wrdata after `set wr_singlescale` and
# `set wr_vecnames`, so the first line names the columns. The check reads
# these and ignores any others:
#   time              s
#   vdd               supply at the adc pins
#   sampclk           the samplers' buffered clock, sampling on its rising edge
#   rstn              rst_n of the samplers and the dsp, low at the start, rising once
#   tp0 .. tp14       ring P tap voltages at the sampler inputs
#   tn0 .. tn14       ring N tap voltages
#   step0 .. step5    dsp step through dac_bridge at 0 V and 1 V, LSB first
#   data0 .. data15   dsp data, the same way
# Both words are two's complement. A bit near 0.5 V is unknown.
TAP_COLUMNS = [f"tp{i}" for i in range(TAPS)] + [f"tn{i}" for i in range(TAPS)]
STEP_COLUMNS = [f"step{i}" for i in range(STEP_BITS)]
DATA_COLUMNS = [f"data{i}" for i in range(DATA_BITS)]
REQUIRED = ["time", "vdd", "sampclk", "rstn"] + TAP_COLUMNS + STEP_COLUMNS + DATA_COLUMNS


def read_record(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
    if not header:
        raise CheckError(f"{path}: empty")
    names = [name.lower() for name in header]
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise CheckError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise CheckError(f"{path}: garbled ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise CheckError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise CheckError(f"{path}: non-finite values")
    # wrdata prints nine digits, so close time points can repeat
    if np.any(np.diff(table[:, names.index("time")]) < 0):
        raise CheckError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


# CLOCK AND RESET
def rising_crossings(time, value, level):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index] - level[index], value[index + 1] - level[index + 1]
    return time[index] - v0 * (time[index + 1] - time[index]) / (v1 - v0)


def sampling_edges(record):
    """Rising edges of the sampling clock from the first one with rst_n high."""
    time = record["time"]
    half = 0.5 * record["vdd"]
    edges = rising_crossings(time, record["sampclk"], half)
    if record["rstn"][0] > half[0]:
        raise CheckError("rst_n is high at the start of the record")
    releases = rising_crossings(time, record["rstn"], half)
    if len(releases) != 1:
        raise CheckError(f"rst_n rises {len(releases)} times, expected once")
    if np.any(record["rstn"][time > releases[0]] < half[time > releases[0]]):
        raise CheckError("rst_n falls again after its release")
    release = releases[0]
    if np.any(np.abs(edges - release) < RESET_GUARD_S):
        raise CheckError(f"rst_n rises within {RESET_GUARD_S * 1e9:g} ns of a clock edge")
    return edges[edges > release]


# PHASE DECODE
def ring_state(bits):
    """Floor decode of one ring, bits[tap] true where the tap reads one."""
    level = sum(1 << tap for tap in range(TAPS) if bits[tap]) ^ ODD_TAPS
    ones = bin(level).count("1")
    return ones if level & 1 else (STATES - ones) % STATES


def reference_phases(record, edges):
    """(sP - sN) mod 30 from the tap voltages at each sampling edge."""
    time = record["time"]
    half = 0.5 * np.interp(edges, time, record["vdd"])
    levels = {name: np.interp(edges, time, record[name]) > half for name in TAP_COLUMNS}
    phases = []
    for index in range(len(edges)):
        state_p = ring_state([levels[f"tp{tap}"][index] for tap in range(TAPS)])
        state_n = ring_state([levels[f"tn{tap}"][index] for tap in range(TAPS)])
        phases.append((state_p - state_n) % STATES)
    return phases


# DSP MODEL
def wrap(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def step_window(residue, last_step):
    """Step from its residue mod 30, in -15 .. +14 with 15 read by the last step's sign."""
    if residue == STATES // 2:
        return STATES // 2 if last_step > 0 else -(STATES // 2)
    return residue if residue < STATES // 2 else residue - STATES


def dsp_model(phases):
    """Step and data after each clock edge, register for register as megring_dsp.

    Edge 0 is the first rising edge with rst_n high. The phase register takes at
    edge n the sample of edge n - 1, and a zero at edge 0 because the samplers
    and the retiming flops are cleared in reset.
    """
    phase = last_phase = step = 0
    integral1 = integral2 = last_integral2 = last_comb1 = data = 0
    steps, words = [], []
    for edge, phase_in in enumerate([0] + list(phases[:-1])):
        step_next = step_window((phase - last_phase) % STATES, step)

        if edge % WORD_CLOCKS == WORD_CLOCKS - 1:
            comb1 = wrap(integral2 - last_integral2, DATA_BITS)
            data = wrap(comb1 - last_comb1, DATA_BITS)
            last_integral2, last_comb1 = integral2, comb1
        integral1, integral2 = wrap(integral1 + step, DATA_BITS), wrap(integral2 + integral1, DATA_BITS)
        phase, last_phase, step = phase_in, phase, step_next

        steps.append(step)
        words.append(data)
    return steps, words


# DSP OUTPUTS
def read_word(record, columns, times):
    time = record["time"]
    value = np.zeros(len(times), dtype=np.int64)
    for bit, name in enumerate(columns):
        level = np.interp(times, time, record[name])
        unknown = np.abs(level - 0.5) < 0.25
        if np.any(unknown):
            raise CheckError(f"{name} is unknown at {times[np.argmax(unknown)] * 1e6:.4f} us")
        value |= (level > 0.5).astype(np.int64) << bit
    sign = 1 << (len(columns) - 1)
    return (value ^ sign) - sign


# CHECK
def check(record):
    edges = sampling_edges(record)
    if len(edges) < 2:
        raise CheckError("no sampling clock edge after rst_n rises")

    # outputs are read halfway to the next edge, so edge n's output needs edge n + 1
    middles = 0.5 * (edges[:-1] + edges[1:])
    steps, words = dsp_model(reference_phases(record, edges[:-1] - SAMPLE_LEAD_S))
    dsp_steps = read_word(record, STEP_COLUMNS, middles)
    dsp_data = read_word(record, DATA_COLUMNS, middles)

    # the first sample reaches the step output at edge 2
    clocks = np.arange(2, len(middles))
    word_edges = np.arange(WORD_CLOCKS - 1, len(middles), WORD_CLOCKS)
    if len(clocks) == 0:
        raise CheckError("no clock reaches the step output")
    if len(word_edges) == 0:
        raise CheckError("no word in the record")

    state_errors = int(np.sum(np.abs(dsp_steps[clocks] - np.array(steps)[clocks]) > STATE_TOLERANCE))
    word_error = np.abs(dsp_data[word_edges] - np.array(words)[word_edges])
    return {
        "clocks": len(clocks),
        "words": len(word_edges),
        "state_errors": state_errors,
        "word_error_pct": 100.0 * float(np.max(word_error)) / FULL_SCALE,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = check(read_record(os.path.join(folder, RECORD_NAME)))
    except CheckError as error:
        print(f"convert_check: {error}", file=sys.stderr)
        return 1
    print(f"clocks = {result['clocks']}")
    print(f"words = {result['words']}")
    print(f"state_errors = {result['state_errors']}")
    print(f"word_error_pct = {result['word_error_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
