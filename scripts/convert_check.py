#!/usr/bin/env python3
import os
import sys

import numpy as np

RECORD_NAME = "convert.dat"
TAPS = 15
STATES = 30
TURNS = 4                   # counted by each 2-bit Johnson counter
PHASES = TURNS * STATES
CLEARED_STATE = 23          # all taps low, as the samplers leave reset
ODD_TAPS = 0x2AAA
WORD_CLOCKS = 32
STEP_BITS = 8
DATA_BITS = 16
SINC_BITS = 18
DATA_LIMIT = 32767
FULL_SCALE = 17203          # word counts for a span of 16.8 states a clock
STATE_TOLERANCE = 2         # each ring is quantized on its own
RESET_GUARD_S = 1e-9
# The samplers take D some time before their clock's mid-swing: about 0.11 ns in the kit's typical Liberty
# (sg13g2_dfrbpq_1, setup on the rising clock with the sharpest slews), and about 0.16 ns in the convert run at
# ss_cold. The check takes the one lead for the whole run at which the taps' levels best match the sampled
# taps, the middle of the leads that match best on a 10 ps grid, and reads the rings there. A best match at
# either end of the grid fails.
LEAD_GRID_S = np.arange(-20, 51) * 10e-12
# Tap 0's edges are counted between 30% and 70% of the supply, so a wiggle at mid-swing can't add a turn.
EDGE_LOW = 0.3
EDGE_HIGH = 0.7
RINGS = ("p", "n")


class CheckError(Exception):
    pass


# RECORD
# The bench writes convert.dat with wrdata after `set wr_singlescale` and
# `set wr_vecnames`, so the first line names the columns. The check reads
# these and ignores any others:
#   time              s
#   vdd               supply at the adc pins
#   sampclk           the samplers' buffered clock, sampling on its rising edge
#   rstn              rst_n of the samplers, counters and dsp, low at the start, rising once
#   tp0 .. tp14       ring P tap voltages at the sampler inputs
#   tn0 .. tn14       ring N tap voltages
#   ap1 .. bn0        sampled counter bits {x1, x0} of counters A and B of each ring, as voltages
#   qp0 .. qn14       sampled taps of ring P and N, tap 0 first, as voltages
#   step0 .. step7    dsp step through dac_bridge at 0 V and 1 V, LSB first
#   data0 .. data15   dsp data, the same way
# Both words are two's complement. A bit near 0.5 V is unknown.
TAP_COLUMNS = [f"tp{i}" for i in range(TAPS)] + [f"tn{i}" for i in range(TAPS)]
COUNTER_COLUMNS = [f"{counter}{ring}{bit}" for ring in RINGS for counter in "ab" for bit in (1, 0)]
SAMPLED_COLUMNS = [f"q{ring}{tap}" for ring in RINGS for tap in range(TAPS)]
STEP_COLUMNS = [f"step{i}" for i in range(STEP_BITS)]
DATA_COLUMNS = [f"data{i}" for i in range(DATA_BITS)]
REQUIRED = (["time", "vdd", "sampclk", "rstn"] + TAP_COLUMNS + COUNTER_COLUMNS + SAMPLED_COLUMNS + STEP_COLUMNS
            + DATA_COLUMNS)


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


def reset_release(record):
    time = record["time"]
    half = 0.5 * record["vdd"]
    if record["rstn"][0] > half[0]:
        raise CheckError("rst_n is high at the start of the record")
    releases = rising_crossings(time, record["rstn"], half)
    if len(releases) != 1:
        raise CheckError(f"rst_n rises {len(releases)} times, expected once")
    if np.any(record["rstn"][time > releases[0]] < half[time > releases[0]]):
        raise CheckError("rst_n falls again after its release")
    return releases[0]


def sampling_edges(record):
    """Rising edges of the sampling clock from the first one with rst_n high."""
    edges = rising_crossings(record["time"], record["sampclk"], 0.5 * record["vdd"])
    release = reset_release(record)
    if np.any(np.abs(edges - release) < RESET_GUARD_S):
        raise CheckError(f"rst_n rises within {RESET_GUARD_S * 1e9:g} ns of a clock edge")
    return edges[edges > release]


# PHASE STATE FROM THE TAPS
def ring_state(bits):
    """Floor decode of one ring, bits[tap] true where the tap reads one."""
    level = sum(1 << tap for tap in range(TAPS) if bits[tap]) ^ ODD_TAPS
    ones = bin(level).count("1")
    return ones if level & 1 else (STATES - ones) % STATES


def tap_states(record, times):
    """Each ring's state 0 .. 29 from its tap voltages at the given times."""
    time = record["time"]
    half = 0.5 * np.interp(times, time, record["vdd"])
    states = {}
    for ring in RINGS:
        levels = [np.interp(times, time, record[f"t{ring}{tap}"]) > half for tap in range(TAPS)]
        states[ring] = np.array([ring_state([level[index] for level in levels]) for index in range(len(times))])
    return states


def sampling_lead(record, edges, middles):
    """The lead before each clock edge at which the taps best match the sampled taps, and the bits that
    still differ there. The sampled taps are read halfway to the next edge."""
    time = record["time"]
    sampled = np.array([read_level(record, name, middles) for name in SAMPLED_COLUMNS])
    mismatches = []
    for lead in LEAD_GRID_S:
        times = edges - lead
        half = 0.5 * np.interp(times, time, record["vdd"])
        taps = np.array([np.interp(times, time, record[name]) > half for name in TAP_COLUMNS])
        mismatches.append(int(np.sum(taps != sampled)))
    mismatches = np.array(mismatches)
    best = np.nonzero(mismatches == mismatches.min())[0]
    if best[0] == 0 or best[-1] == len(LEAD_GRID_S) - 1:
        raise CheckError(f"the sampled taps match the taps best at {LEAD_GRID_S[best[0]] * 1e12:.0f} to "
                         f"{LEAD_GRID_S[best[-1]] * 1e12:.0f} ps before the clock, at an end of the search")
    middle = best[len(best) // 2]
    return LEAD_GRID_S[middle], int(mismatches[middle])


# WHOLE PHASE FROM TAP 0'S EDGES
def tap_edges(record, name, start):
    """Times of the rising and falling edges of one tap after start, each where it passes mid-swing."""
    time = record["time"]
    fraction = record[name] / record["vdd"]
    zone = np.where(fraction > EDGE_HIGH, 1, np.where(fraction < EDGE_LOW, -1, 0))
    settled = np.nonzero(zone)[0]
    changes = settled[1:][np.diff(zone[settled]) != 0]
    previous = settled[:-1][np.diff(zone[settled]) != 0]
    rising, falling = [], []
    for before, after in zip(previous, changes):
        # the last mid-swing crossing between the two settled points
        middle = fraction[before:after + 1] - 0.5
        index = before + np.nonzero(np.sign(middle[:-1]) != np.sign(middle[1:]))[0][-1]
        v0, v1 = middle[index - before], middle[index - before + 1]
        at = time[index] - v0 * (time[index + 1] - time[index]) / (v1 - v0)
        if at > start:
            (rising if zone[after] > 0 else falling).append(at)
    return np.array(rising), np.array(falling)


def whole_phases(record, times, states, release):
    """Each ring's unwrapped phase in states from its park at state 15, with its tap 0 edge counts.

    Tap 0 falls as the state enters 16 and rises as it enters 1, so after h edges the ring lies in
    the half turn from 15 h + 1 to 15 h + 15 (state 0 closing the falling half). The taps give the
    state within it, taken nearest the half turn's middle.
    """
    time = record["time"]
    phases, rises, falls = {}, {}, {}
    for ring in RINGS:
        name = f"t{ring}0"
        if np.interp(release, time, record[name]) < 0.5 * np.interp(release, time, record["vdd"]):
            raise CheckError(f"ring {ring.upper()}'s tap 0 is low at the reset release, not parked")
        rising, falling = tap_edges(record, name, release)
        rises[ring] = np.searchsorted(rising, times)
        falls[ring] = np.searchsorted(falling, times)
        edges = rises[ring] + falls[ring]
        middle = 15 * edges + 8
        phases[ring] = middle + (states[ring] - middle + 15) % STATES - 15
    return phases, rises, falls


# EDGE ORDER OF TAPS 0 AND 1
def tap_order(record, start, stop):
    """Least time from each of tap 0's edges between start and stop to the nearest opposite edge of tap 1,
    over both rings.

    Tap 1 rises as tap 0 falls and falls as tap 0 rises, each a stage later. A negative time puts tap 1's
    edge first, and a sample in between reads the two taps out of order.
    """
    least = np.inf
    for ring in RINGS:
        rising0, falling0 = tap_edges(record, f"t{ring}0", start)
        rising1, falling1 = tap_edges(record, f"t{ring}1", start)
        for edges0, edges1 in ((falling0, rising1), (rising0, falling1)):
            edges0 = edges0[edges0 <= stop]
            if len(edges0) == 0 or len(edges1) == 0:
                raise CheckError(f"ring {ring.upper()}: no edges of taps 0 and 1 after the first sample")
            nearest = np.abs(edges1[None, :] - edges0[:, None]).argmin(axis=1)
            gaps = edges1[nearest] - edges0
            # an edge near either end of the record may have its partner outside it
            period = np.median(np.diff(edges0)) if len(edges0) > 1 else np.inf
            gaps = gaps[np.abs(gaps) < period / 4]
            if len(gaps) == 0:
                raise CheckError(f"ring {ring.upper()}: no edge of tap 1 within a quarter turn of tap 0's")
            least = min(least, float(np.min(gaps)))
    return least


# SAMPLED COUNTERS
JOHNSON = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def read_level(record, name, times):
    time = record["time"]
    fraction = np.interp(times, time, record[name]) / np.interp(times, time, record["vdd"])
    unknown = np.abs(fraction - 0.5) < 0.25
    if np.any(unknown):
        raise CheckError(f"{name} is unknown at {times[np.argmax(unknown)] * 1e6:.4f} us")
    return (fraction > 0.5).astype(int)


def sampled_counters(record, times):
    """Count 0 .. 3 of each sampled counter, as ap, bp, an, bn."""
    counts = {}
    for ring in RINGS:
        for counter in "ab":
            high = read_level(record, f"{counter}{ring}1", times)
            low = read_level(record, f"{counter}{ring}0", times)
            counts[f"{counter}{ring}"] = np.array([JOHNSON[bits] for bits in zip(high, low)])
    return counts


def reads_a(state):
    return 8 <= state <= 22


def both_safe(state):
    return 3 <= state <= 13 or 18 <= state <= 28


def counter_errors(states, rises, falls, counts):
    """Clocks where the counter the decoder reads disagrees with tap 0's edge count.

    B may lose its first count on its reset recovery, as the decoder allows, so B is judged through
    its offset from the falling edge count at the ring's first clock where both counters are safe.
    """
    errors = np.zeros(len(states["p"]), dtype=bool)
    for ring in RINGS:
        count_a, count_b = counts[f"a{ring}"], counts[f"b{ring}"]
        safe = [index for index, state in enumerate(states[ring]) if both_safe(state)]
        offset = (count_b[safe[0]] - falls[ring][safe[0]]) % TURNS if safe else 0
        for index, state in enumerate(states[ring]):
            if reads_a(state):
                errors[index] |= count_a[index] != rises[ring][index] % TURNS
            else:
                errors[index] |= (count_b[index] - falls[ring][index]) % TURNS != offset
    return int(np.sum(errors))


# DSP MODEL
def wrap(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def saturate(value, limit):
    return max(-limit, min(limit, value))


def dsp_model(states, phases):
    """Step and data after each clock edge, register for register as megring_dsp.

    states and phases hold each ring's sampled state and phase mod 120 at every sampling edge from
    edge 0, the first rising edge with rst_n high. At edge n the ring's registers take the sample
    of edge n - 1. At edge 0 they take the word cleared in reset, and learn nothing from it.
    """
    cleared = {"phase": 0, "sampled": False, "known": False, "through_a": False}
    ring_registers = {ring: dict(cleared, learned=False, **{f"last_{name}": value for name, value in cleared.items()})
                      for ring in RINGS}
    step = 0
    integral1 = integral2 = last_integral2 = last_comb1 = data = 0
    steps, words = [], []
    for edge in range(len(states["p"])):
        # step
        advance, advance_known = {}, {}
        for ring, registers in ring_registers.items():
            advance[ring] = (registers["phase"] - registers["last_phase"]) % PHASES
            through_a, last_through_a = registers["through_a"], registers["last_through_a"]
            # before the offset is learned, two phases through the same counter still give an exact advance
            advance_known[ring] = (registers["sampled"] and registers["last_sampled"]
                                   and (registers["last_known"] or (through_a and last_through_a)
                                        or (not through_a and not last_through_a and not registers["known"])))
        step_next = advance["p"] - advance["n"] if all(advance_known.values()) else 0

        # ring phase
        for ring, registers in ring_registers.items():
            for name in cleared:
                registers[f"last_{name}"] = registers[name]
            if edge == 0:
                registers.update(cleared, through_a=reads_a(CLEARED_STATE))
                continue
            state = states[ring][edge - 1]
            registers["known"] = registers["learned"] or both_safe(state)
            registers["learned"] = registers["known"]
            registers["sampled"] = True
            registers["through_a"] = reads_a(state)
            registers["phase"] = int(phases[ring][edge - 1]) % PHASES

        # sinc2
        if edge % WORD_CLOCKS == WORD_CLOCKS - 1:
            comb1 = wrap(integral2 - last_integral2, SINC_BITS)
            word = wrap(comb1 - last_comb1, SINC_BITS)
            data = saturate(word, DATA_LIMIT)
            last_integral2, last_comb1 = integral2, comb1
        integral1, integral2 = wrap(integral1 + step, SINC_BITS), wrap(integral2 + integral1, SINC_BITS)
        step = step_next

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
    release = reset_release(record)

    # outputs are read halfway to the next edge, so edge n's output needs edge n + 1
    middles = 0.5 * (edges[:-1] + edges[1:])
    lead, mismatches = sampling_lead(record, edges[:-1], middles)
    samples = edges[:-1] - lead
    states = tap_states(record, samples)
    phases, rises, falls = whole_phases(record, samples, states, release)
    steps, words = dsp_model(states, phases)
    dsp_steps = read_word(record, STEP_COLUMNS, middles)
    dsp_data = read_word(record, DATA_COLUMNS, middles)
    counts = sampled_counters(record, middles)

    # the first sample reaches the step output at edge 2
    clocks = np.arange(2, len(middles))
    word_edges = np.arange(WORD_CLOCKS - 1, len(middles), WORD_CLOCKS)
    if len(clocks) == 0:
        raise CheckError("no clock reaches the step output")
    if len(word_edges) == 0:
        raise CheckError("no word in the record")

    state_errors = int(np.sum(np.abs(dsp_steps[clocks] - np.array(steps)[clocks]) > STATE_TOLERANCE))
    word_error = np.abs(dsp_data[word_edges] - np.array(words)[word_edges])
    advance = max(int(np.max(np.diff(phases[ring]))) for ring in RINGS) if len(samples) > 1 else 0
    return {
        "clocks": len(clocks),
        "words": len(word_edges),
        "state_errors": state_errors,
        "word_error_pct": 100.0 * float(np.max(word_error)) / FULL_SCALE,
        "counter_errors": counter_errors(states, rises, falls, counts),
        "advance_max": advance,
        "sample_lead_ps": lead * 1e12,
        "sampled_tap_mismatches": mismatches,
        "tap_order_ps": tap_order(record, samples[0], samples[-1]) * 1e12,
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
    print(f"counter_errors = {result['counter_errors']}")
    print(f"advance_max = {result['advance_max']}")
    print(f"sample_lead_ps = {result['sample_lead_ps']:.0f}")
    print(f"sampled_tap_mismatches = {result['sampled_tap_mismatches']}")
    print(f"tap_order_ps = {result['tap_order_ps']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
