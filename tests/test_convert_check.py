import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "convert_check.py"
sys.path.insert(0, str(ROOT / "scripts"))

import convert_check  # noqa: E402

VDD = 1.2
PERIOD = 20e-9
FIRST_EDGE = 2.05e-9
RELEASE = 15.05e-9
EDGE_RAMP = 100e-12
OUTPUT_DELAY = 300e-12
OUTPUT_RAMP = 20e-12
TAP_RAMP = 0.1              # states
PARK = 15.5                 # middle of state 15, node 0 high
RING_N_ADVANCE = 57         # states a clock, ring N near 95 MHz
FIRST_ADVANCE_N = 22        # from the park to state 7.5 at edge 0
FULL_SCALE = 17203
STEP_BITS = 8
FIGURES = ("clocks", "words", "state_errors", "word_error_pct", "counter_errors", "advance_max", "sample_lead_ps",
           "sampled_tap_mismatches", "tap_order_ps")
JOHNSON_BITS = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}


# SYNTHETIC RINGS
def step_pattern(clocks, levels=(-5, 0, 5), dither=4, seed=5):
    """True step for samples 1 .. clocks - 1 as three levels with a seeded dither."""
    rng = np.random.default_rng(seed)
    segment = -(-clocks // len(levels))
    level = np.repeat(levels, segment)[: clocks - 1]
    return level + rng.integers(-dither, dither + 1, size=clocks - 1)


def both_safe(state):
    return 3 <= state <= 13 or 18 <= state <= 28


def advance_known(states, sample):
    """Whether a ring's advance from sample - 1 to sample is exact in the decoder.

    It is once the A-to-B offset was learned at or before sample - 1, or where both phases came
    through the same counter with the same offset, which before any learning holds for counter B
    only while the later sample can't be learned from either.
    """
    learned_before = any(both_safe(state) for state in states[:sample])
    learned_now = learned_before or both_safe(states[sample])
    through_a = [8 <= state <= 22 for state in states[sample - 1:sample + 1]]
    return learned_before or all(through_a) or (not any(through_a) and not learned_now)


def ideal_outputs(pattern, edges, states):
    """Step and data after each edge from reset, by convolution rather than registers.

    The step between the samples of edges k - 1 and k reaches the output at edge k + 2, where both
    rings' advances are known.
    """
    steps = np.zeros(edges, dtype=np.int64)
    for edge in range(3, edges):
        if all(advance_known(ring, edge - 2) for ring in states):
            steps[edge] = pattern[edge - 3]
    integral1 = np.concatenate(([0], np.cumsum(steps)))[:edges]
    integral2 = np.concatenate(([0], np.cumsum(integral1)))[:edges]
    data = np.zeros(edges, dtype=np.int64)
    samples = [0, 0]
    for edge in range(31, edges, 32):
        samples.append(integral2[edge - 1])
        value = samples[-1] - 2 * samples[-2] + samples[-3]
        data[edge:] = np.clip(value, -32767, 32767)
    return steps, data


def bit_columns(values, bits, change_times, grid):
    """0 V / 1 V columns of a two's complement word that changes at change_times."""
    columns = []
    for bit in range(bits):
        level = ((values >> bit) & 1).astype(float)
        before = np.concatenate(([0.0], level[:-1]))
        times = np.ravel(np.column_stack((change_times, change_times + OUTPUT_RAMP)))
        points = np.ravel(np.column_stack((before, level)))
        columns.append(np.interp(grid, times, points, left=0.0))
    return columns


def tap_levels(state):
    """Tap voltages of one ideal ring at continuous phase state, with short ramps."""
    taps = []
    for tap in range(15):
        u = np.mod(state - (tap + 1) + TAP_RAMP / 2, 30)
        one = np.clip(u / TAP_RAMP, 0, 1) - np.clip((u - 15) / TAP_RAMP, 0, 1)
        taps.append(VDD * (1 - one if tap % 2 else one))
    return taps


def counts(phase, drop_first_b=False):
    """Counter A and B of an ideal ring at unwrapped phase, from its park at 15.5."""
    count_a = np.floor((phase - 1) / 30).astype(int)
    count_b = np.floor((phase + 14) / 30).astype(int)
    if drop_first_b:
        count_b = np.maximum(count_b - 1, 0)
    return count_a % 4, count_b % 4


def make_record(folder, clocks=140, pattern=None, first_phase=4, first_advance_n=FIRST_ADVANCE_N,
                ring_n_advance=RING_N_ADVANCE, step_scale=1, data_scale=1, output_shift=0, step_errors=(),
                word_errors=(), counter_errors=(), drop_first_b=False, swap_rings=False,
                invert_clock=False, supply=VDD, park=PARK, sample_lead=0.0, tap0_delay=0.0):
    """Write convert.dat for two ideal rings, their counters and a dsp that answers exactly; return the truth.

    Both rings sit at the park until rst_n rises, and at edge 0 ring N sits first_advance_n states on
    and ring P first_phase states ahead of it. counter_errors holds (ring, counter, edge, error) added
    to a sampled count. The sampled taps are the taps' levels sample_lead before each edge. tap0_delay
    holds tap 0 of both rings that much behind its ring.
    """
    if pattern is None:
        pattern = step_pattern(clocks)
    absolute = FIRST_EDGE + PERIOD * np.arange(clocks + 2)
    first = int(np.argmax(absolute > RELEASE))
    edges = absolute[first:]
    count = len(edges)

    # ring phases sit half a state from any tap change at every edge
    advance_n = np.full(count - 1, ring_n_advance)
    advance_p = advance_n.copy()
    advance_p[: len(pattern)] += pattern[: count - 1]
    phase_n = park + first_advance_n + np.concatenate(([0], np.cumsum(advance_n)))
    phase_p = phase_n[0] + first_phase + np.concatenate(([0], np.cumsum(advance_p)))
    knots = np.concatenate(([0.0, RELEASE], edges))
    knots_n = np.concatenate(([park, park], phase_n))
    knots_p = np.concatenate(([park, park], phase_p))
    states = [[int(phase) % 30 for phase in ring] for ring in (phase_p, phase_n)]
    steps, data = ideal_outputs(pattern, count, states)
    steps = steps * step_scale
    data = data * data_scale
    if output_shift:
        steps = np.concatenate((np.zeros(output_shift, dtype=np.int64), steps[:-output_shift]))
        data = np.concatenate((np.zeros(output_shift, dtype=np.int64), data[:-output_shift]))
    for edge, error in step_errors:
        steps[edge] += error
    for word, error in word_errors:
        start = 31 + 32 * word
        data[start:start + 32] += error

    # sampled counters, cleared in reset
    sampled = {}
    for ring, phase in (("p", phase_p), ("n", phase_n)):
        sampled[f"a{ring}"], sampled[f"b{ring}"] = counts(phase, drop_first_b)
    for ring, counter, edge, error in counter_errors:
        sampled[f"{counter}{ring}"][edge] = (sampled[f"{counter}{ring}"][edge] + error) % 4

    # time grid holding every corner of every waveform
    stop = edges[-1] + 0.5 * PERIOD
    corners = [knots, [stop], absolute - EDGE_RAMP / 2, absolute + EDGE_RAMP / 2,
               absolute + PERIOD / 2 - EDGE_RAMP / 2, absolute + PERIOD / 2 + EDGE_RAMP / 2,
               [RELEASE - 50e-12, RELEASE + 50e-12],
               edges + OUTPUT_DELAY, edges + OUTPUT_DELAY + OUTPUT_RAMP]
    for knot_phases in (knots_n, knots_p):
        low, high = np.ceil(park), np.ceil(knot_phases[-1])
        for offset in (-TAP_RAMP / 2, TAP_RAMP / 2):
            corners.append(np.interp(np.arange(low, high) + offset, knot_phases[1:], knots[1:]))
            corners.append(corners[-1] + tap0_delay)
    grid = np.unique(np.concatenate([np.ravel(c) for c in corners]))
    grid = grid[(grid >= 0) & (grid <= stop)]

    # the last clock period runs on at the last advance
    slope = {ring: (knot_phases[-1] - knot_phases[-2]) / PERIOD for ring, knot_phases in
             (("n", knots_n), ("p", knots_p))}
    extended = np.concatenate((knots, [stop]))

    def ring_phase(knot_phases, ring):
        return np.interp(grid, extended, np.concatenate((knot_phases, [knot_phases[-1] + slope[ring] * 0.5 * PERIOD])))

    # waveforms
    clock_time = np.ravel(np.column_stack((absolute - EDGE_RAMP / 2, absolute + EDGE_RAMP / 2,
                                           absolute + PERIOD / 2 - EDGE_RAMP / 2,
                                           absolute + PERIOD / 2 + EDGE_RAMP / 2)))
    clock_level = np.tile([0.0, supply, supply, 0.0], len(absolute))
    clock = np.interp(grid, clock_time, clock_level, left=0.0)
    if invert_clock:
        clock = supply - clock
    reset = np.interp(grid, [RELEASE - 50e-12, RELEASE + 50e-12], [0.0, supply])
    taps_n = [level * supply / VDD for level in tap_levels(ring_phase(knots_n, "n"))]
    taps_p = [level * supply / VDD for level in tap_levels(ring_phase(knots_p, "p"))]
    if tap0_delay:
        for taps in (taps_n, taps_p):
            taps[0] = np.interp(grid - tap0_delay, grid, taps[0])
    if swap_rings:
        taps_p, taps_n = taps_n, taps_p

    names = ["time", "vdd", "sampclk", "rstn"]
    columns = [grid, np.full(len(grid), supply), clock, reset]
    names += [f"tp{i}" for i in range(15)] + [f"tn{i}" for i in range(15)]
    columns += taps_p + taps_n
    for ring in ("p", "n"):
        for counter in "ab":
            bits = np.array([JOHNSON_BITS[value] for value in sampled[f"{counter}{ring}"]])
            for position, bit in ((0, 1), (1, 0)):
                names.append(f"{counter}{ring}{bit}")
                columns += [supply * column for column in
                            bit_columns(bits[:, position], 1, edges + OUTPUT_DELAY, grid)]
    # sampled taps, low in reset, each edge's sample shown from the edge's output delay on
    for taps in (taps_p, taps_n):
        for tap in taps:
            bits = (np.interp(edges - sample_lead, grid, tap) > 0.5 * supply).astype(np.int64)
            columns += [supply * column for column in bit_columns(bits, 1, edges + OUTPUT_DELAY, grid)]
    names += [f"q{ring}{tap}" for ring in ("p", "n") for tap in range(15)]
    names += [f"step{i}" for i in range(STEP_BITS)] + [f"data{i}" for i in range(16)]
    columns += bit_columns(steps, STEP_BITS, edges + OUTPUT_DELAY, grid)
    columns += bit_columns(data, 16, edges + OUTPUT_DELAY, grid)
    np.savetxt(folder / "convert.dat", np.column_stack(columns), fmt="%.9e",
               header=" ".join(names), comments="")
    # the last edge only closes the last output, so its sample is not read
    advance_max = int(max(np.max(np.diff(phase_p[:-1])), np.max(np.diff(phase_n[:-1]))))
    return {"steps": steps, "data": data, "pattern": pattern, "edges": count - 1, "advance_max": advance_max}


def run_check(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def compared(truth):
    """Edges whose step the check compares, and the word edges."""
    return np.arange(2, truth["edges"]), np.arange(31, truth["edges"], 32)


def reference(folder):
    record = convert_check.read_record(folder / "convert.dat")
    edges = convert_check.sampling_edges(record)
    release = convert_check.reset_release(record)
    states = convert_check.tap_states(record, edges[:-1])
    phases, _, _ = convert_check.whole_phases(record, edges[:-1], states, release)
    return states, phases


def assert_clean(figures, truth):
    steps, words = compared(truth)
    lead = figures.pop("sample_lead_ps")
    # ideal rings hold each state for 20 ns over the largest advance a clock
    assert figures.pop("tap_order_ps") > 0.9 * PERIOD / (truth["advance_max"] + 1) * 1e12
    assert figures == {"clocks": len(steps), "words": len(words), "state_errors": 0, "word_error_pct": 0.0,
                       "counter_errors": 0, "advance_max": truth["advance_max"], "sampled_tap_mismatches": 0}
    assert abs(lead) <= 20


# KNOWN ANSWER
@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    return folder, make_record(folder)


def test_clean_record_has_no_errors(clean):
    folder, truth = clean
    code, figures, _ = run_check(folder)
    assert code == 0
    assert_clean(figures, truth)


def test_reference_reads_the_known_steps(clean):
    folder, truth = clean
    states, phases = reference(folder)
    steps, words = convert_check.dsp_model(states, phases)
    assert phases["p"][0] - phases["n"][0] == 4
    assert phases["n"][0] == PARK - 0.5 + FIRST_ADVANCE_N
    assert steps[:3] == [0, 0, 0]
    assert steps[3:] == list(truth["pattern"][: len(steps) - 3])
    assert words == list(truth["data"][: len(words)])


def test_whole_phase_counts_every_turn(clean):
    folder, _ = clean
    _, phases = reference(folder)
    assert np.all(np.diff(phases["n"]) == RING_N_ADVANCE)


@pytest.mark.parametrize("delay_ps", [0, 300, 400])
def test_tap_order_reads_a_late_tap_0(tmp_path, delay_ps):
    # both rings advance 57 states a clock, so each state lasts 20 ns / 57
    make_record(tmp_path, pattern=np.zeros(139, dtype=np.int64), tap0_delay=delay_ps * 1e-12)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["tap_order_ps"] == pytest.approx(PERIOD / RING_N_ADVANCE * 1e12 - delay_ps, abs=5)


def test_constant_step_gives_a_gain_of_1024(tmp_path):
    make_record(tmp_path, clocks=140, pattern=np.full(139, 6))
    states, phases = reference(tmp_path)
    _, words = convert_check.dsp_model(states, phases)
    assert [words[edge] for edge in (95, 127)] == [6144, 6144]


def test_steps_past_fifteen_are_exact(tmp_path):
    # steps of 15 and 16 after the first word, which the old fixed window folded
    rng = np.random.default_rng(11)
    pattern = np.concatenate((10 + rng.integers(-2, 3, 40), 13 + rng.integers(-3, 4, 99)))
    truth = make_record(tmp_path, pattern=pattern)
    assert np.max(pattern[40:]) >= 15
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert_clean(figures, truth)
    assert truth["data"][-1] > 12 * 1024


@pytest.mark.parametrize("level", [-50, 45, 100])
def test_steps_of_whole_turns_and_more(tmp_path, level):
    # ring N slowed, so ring P's advance stays under 120 states
    rng = np.random.default_rng(23)
    pattern = level + rng.integers(-3, 4, 139)
    truth = make_record(tmp_path, pattern=pattern, ring_n_advance=12 if level > 0 else 57)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert_clean(figures, truth)


def test_word_saturates(tmp_path):
    pattern = np.full(139, 60)
    truth = make_record(tmp_path, pattern=pattern, ring_n_advance=20)
    states, phases = reference(tmp_path)
    _, words = convert_check.dsp_model(states, phases)
    assert words[95] == 32767 and words[127] == 32767
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert_clean(figures, truth)


def test_full_scale_steps_in_both_directions(tmp_path):
    rng = np.random.default_rng(17)
    levels = np.repeat([-8, 8, -8], [64, 64, 71])
    pattern = levels + rng.integers(-2, 3, len(levels))
    truth = make_record(tmp_path, clocks=200, pattern=pattern)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert_clean(figures, truth)
    assert np.min(truth["data"]) < -7 * 1024 and np.max(truth["data"]) > 7 * 1024


def test_steps_wait_for_the_offset_across_counters(tmp_path):
    # ring P stays parked until edge 0 and meets edges 0 to 3 at states 15, 0, 16 and 5, so no advance is
    # exact before edge 4
    pattern = np.concatenate(([18, 19, -8], np.full(136, -3)))
    truth = make_record(tmp_path, pattern=pattern, first_phase=-FIRST_ADVANCE_N)
    states, phases = reference(tmp_path)
    assert list(states["p"][:4]) == [15, 0, 16, 5]
    steps, _ = convert_check.dsp_model(states, phases)
    assert steps[:6] == [0] * 6 and steps[6] == pattern[3]
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert_clean(figures, truth)


@pytest.mark.parametrize("first_phase, pattern_start, unsafe", [
    (-FIRST_ADVANCE_N, [5, 0, 5, -6], [15, 17, 14, 16]),    # counter A's range
    (-7, [2, 5, 4, -3], [0, 29, 1, 2])])                    # counter B's range
def test_steps_through_one_counter_before_the_offset(tmp_path, first_phase, pattern_start, unsafe):
    pattern = np.concatenate((pattern_start, np.full(135, 4)))
    truth = make_record(tmp_path, pattern=pattern, first_phase=first_phase, drop_first_b=True)
    states, phases = reference(tmp_path)
    assert list(states["p"][:4]) == unsafe
    steps, _ = convert_check.dsp_model(states, phases)
    assert steps[3:6] == list(pattern[:3])
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert_clean(figures, truth)


def test_dropped_first_b_count_is_no_error(tmp_path):
    truth = make_record(tmp_path, drop_first_b=True)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert_clean(figures, truth)


def test_supply_sets_the_threshold(tmp_path):
    truth = make_record(tmp_path, supply=1.08)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert_clean(figures, truth)


# FAULTS IT MUST SEE
def test_whole_turn_error_is_caught(tmp_path):
    # the dsp reads 30 states short wherever the true step passes 30, as a decoder that lost a turn would,
    # which a reference taken mod 30 accepts
    rng = np.random.default_rng(29)
    pattern = 36 + rng.integers(-8, 9, 139)
    truth = make_record(tmp_path, pattern=pattern, ring_n_advance=30)
    steps, _ = compared(truth)
    short = [(edge, -30) for edge in steps if truth["steps"][edge] >= 30]
    make_record(tmp_path, pattern=pattern, ring_n_advance=30, step_errors=short)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert len(short) > 50
    assert figures["state_errors"] == len(short)


def test_counter_off_by_one_turn(tmp_path):
    # (ring, counter, edge): A is read from states 8 to 22, B otherwise
    clean = make_record(tmp_path)
    states, _ = reference(tmp_path)
    wrong = [("p", "a" if 8 <= states["p"][edge] <= 22 else "b", edge, 1) for edge in (20, 40, 60)]
    wrong += [("n", "b" if 8 <= states["n"][edge] <= 22 else "a", edge, 1) for edge in (30, 50)]
    truth = make_record(tmp_path, counter_errors=wrong)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["counter_errors"] == 3
    assert figures["state_errors"] == 0 and truth["edges"] == clean["edges"]


def test_doubled_step_and_word(tmp_path):
    truth = make_record(tmp_path, step_scale=2, data_scale=2)
    steps, words = compared(truth)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["state_errors"] == np.sum(np.abs(truth["steps"][steps] // 2) > 2)
    assert figures["word_error_pct"] == pytest.approx(
        100 * np.max(np.abs(truth["data"][words] // 2)) / FULL_SCALE, abs=1e-4)
    assert figures["word_error_pct"] > 20


def test_swapped_rings(tmp_path):
    truth = make_record(tmp_path, swap_rings=True)
    steps, words = compared(truth)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["state_errors"] == np.sum(np.abs(2 * truth["steps"][steps]) > 2)
    assert figures["word_error_pct"] > 50


def test_output_one_clock_late(tmp_path):
    truth = make_record(tmp_path, output_shift=1)
    steps, _ = compared(truth)
    late = truth["steps"][steps]
    early = np.concatenate((truth["steps"][steps[0] + 1:], [0]))[: len(steps)]
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["state_errors"] == np.sum(np.abs(late - early) > 2)
    assert figures["state_errors"] > 5
    assert figures["word_error_pct"] > 1


def test_inverted_sampling_clock(tmp_path):
    # the samplers took the taps on the other edge, half a period from any edge the check reads
    make_record(tmp_path, invert_clock=True)
    code, _, message = run_check(tmp_path)
    assert code != 0 and "end of the search" in message


def test_planted_step_errors_are_counted(tmp_path):
    planted = [(10, 3), (20, -3), (33, 7), (64, -12), (90, 3), (100, 2), (101, -2), (120, 1)]
    make_record(tmp_path, step_errors=planted)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["state_errors"] == 5
    assert figures["word_error_pct"] == 0.0


@pytest.mark.parametrize("errors", [((1, 100), (2, -300)), ((1, -300), (2, 100)),
                                    ((1, 300), (2, -100)), ((1, -100), (2, 300))])
def test_worst_word_is_reported_in_either_order(tmp_path, errors):
    make_record(tmp_path, word_errors=errors)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["word_error_pct"] == pytest.approx(100 * 300 / FULL_SCALE, abs=1e-4)
    assert figures["state_errors"] == 0


# INPUTS IT MUST REFUSE
def test_missing_record(tmp_path):
    code, _, message = run_check(tmp_path)
    assert code != 0 and "missing" in message


@pytest.mark.parametrize("damage", ["word", "short_row", "no_column", "no_counter", "empty", "backwards"])
def test_garbled_record(tmp_path, damage):
    make_record(tmp_path, clocks=40)
    path = tmp_path / "convert.dat"
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[200] = lines[200].replace(lines[200].split()[5], "nan?", 1)
    elif damage == "short_row":
        lines[300] = " ".join(lines[300].split()[:-3])
    elif damage == "no_column":
        lines[0] = lines[0].replace("tn7", "tn77")
    elif damage == "no_counter":
        lines[0] = lines[0].replace("bn0", "bn00")
    elif damage == "empty":
        lines = []
    elif damage == "backwards":
        lines[400], lines[401] = lines[401], lines[400]
    path.write_text("\n".join(lines) + "\n")
    code, figures, message = run_check(tmp_path)
    assert code != 0 and message
    assert figures == {}


def test_record_without_words(tmp_path):
    make_record(tmp_path, clocks=30)
    code, _, message = run_check(tmp_path)
    assert code != 0 and "no word" in message


def test_record_without_reset_release(tmp_path):
    make_record(tmp_path, clocks=40)
    path = tmp_path / "convert.dat"
    table = np.loadtxt(path, skiprows=1)
    header = path.read_text().splitlines()[0]
    table[:, header.split().index("rstn")] = 0.0
    np.savetxt(path, table, fmt="%.9e", header=header, comments="")
    code, _, message = run_check(tmp_path)
    assert code != 0 and "rst_n" in message


def test_ring_not_parked_at_release(tmp_path):
    make_record(tmp_path, clocks=40, park=0.5, first_advance_n=37)
    code, _, message = run_check(tmp_path)
    assert code != 0 and "parked" in message


@pytest.mark.parametrize("column", ["data3", "ap0"])
def test_unknown_bit(tmp_path, column):
    make_record(tmp_path, clocks=40)
    path = tmp_path / "convert.dat"
    table = np.loadtxt(path, skiprows=1)
    header = path.read_text().splitlines()[0]
    table[:, header.split().index(column)] = 0.5 * (VDD if column == "ap0" else 1.0)
    np.savetxt(path, table, fmt="%.9e", header=header, comments="")
    code, _, message = run_check(tmp_path)
    assert code != 0 and "unknown" in message


@pytest.mark.parametrize("lead", [0.0, 0.3e-9])
def test_taps_are_read_at_the_samplers_lead(tmp_path, monkeypatch, lead):
    # every edge sits half a state from a change, so leads within about 160 ps of the planted one read the
    # same states, and the check takes the middle of those
    make_record(tmp_path, clocks=40, sample_lead=lead)
    record = convert_check.read_record(str(tmp_path / "convert.dat"))
    edges = convert_check.sampling_edges(record)[:-1]
    seen = []
    original = convert_check.tap_states

    def spy(record, times):
        seen.append(np.array(times))
        return original(record, times)

    monkeypatch.setattr(convert_check, "tap_states", spy)
    result = convert_check.check(record)
    found = result["sample_lead_ps"] * 1e-12
    assert np.allclose(seen[0], edges - found, rtol=0, atol=1e-15)
    assert result["sampled_tap_mismatches"] == 0 and result["state_errors"] == 0
    for ring in ("p", "n"):
        assert np.array_equal(original(record, edges - found)[ring], original(record, edges - lead)[ring])
    if lead:
        # one state earlier than at the typical corner's 110 ps
        assert not np.array_equal(original(record, edges - found)["n"], original(record, edges - 0.11e-9)["n"])


def test_sampled_taps_from_far_off_the_clock_fail(tmp_path):
    make_record(tmp_path, clocks=40, sample_lead=1.2e-9)
    code, _, message = run_check(tmp_path)
    assert code != 0 and "end of the search" in message


def test_missing_sampled_taps_fail(tmp_path):
    make_record(tmp_path, clocks=40)
    path = tmp_path / "convert.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(" qn7 ", " qx7 ")
    path.write_text("\n".join(lines) + "\n")
    code, _, message = run_check(tmp_path)
    assert code != 0 and "qn7" in message


# THE DSP MODEL AGAINST THE RTL
JOHNSON_CODE = {count: (high << 1) | low for count, (high, low) in JOHNSON_BITS.items()}
UNSAFE_STATES = [29, 0, 1, 2, 14, 15, 16, 17]


def tap_word(state):
    """Sampled taps of a ring at state 0 .. 29."""
    ones = state if state <= 15 else (30 - state) % 30
    level = (1 << ones) - 1 if 1 <= state <= 15 else ((1 << 15) - 1) ^ ((1 << (15 - ones)) - 1)
    return level ^ convert_check.ODD_TAPS


@pytest.fixture(scope="module")
def dsp_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("dsp") / "dsp_samples_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "dsp_samples_tb",
                    *sources, str(ROOT / "tests" / "cases" / "dsp_samples_tb.sv")], check=True)
    return image


@pytest.mark.parametrize("seed, advances, unsafe_start, drop_first_b", [
    (1, (0, 120), False, False), (2, (40, 80), False, True), (3, (100, 120), True, False), (4, (0, 120), True, True),
    (5, (0, 120), True, False), (6, (0, 120), True, True)])
def test_dsp_model_matches_the_rtl(dsp_image, tmp_path, seed, advances, unsafe_start, drop_first_b):
    rng = np.random.default_rng(seed)
    clocks = 200
    phases = {}
    for ring in ("p", "n"):
        advance = rng.integers(*advances, clocks) if ring == "p" else rng.integers(0, 120, clocks)
        start = 15 if unsafe_start else 15 + int(rng.integers(0, 60))
        if unsafe_start:
            # the first eight edges meet states where no offset can be learned, in either counter's range
            unsafe = rng.choice(UNSAFE_STATES, 8)
            state = start
            for index, target in enumerate(unsafe):
                advance[index] = (target - state) % 30 + 30 * int(rng.integers(0, 4))
                state = target
        phases[ring] = start + np.concatenate(([0], np.cumsum(advance)))[:clocks]
    rows = []
    for sample in range(clocks):
        row = [tap_word(int(phases[ring][sample]) % 30) for ring in ("p", "n")]
        for ring in ("p", "n"):
            count_a, count_b = counts(phases[ring][sample:sample + 1] + 0.5, drop_first_b)
            row += [JOHNSON_CODE[int(count_a[0])], JOHNSON_CODE[int(count_b[0])]]
        rows.append(" ".join(str(value) for value in row))
    (tmp_path / "samples.txt").write_text("\n".join(rows) + "\n")
    subprocess.run(["vvp", "-n", str(dsp_image), f"+samples={tmp_path / 'samples.txt'}",
                    f"+outputs={tmp_path / 'outputs.txt'}"], check=True, capture_output=True)
    rtl = np.loadtxt(tmp_path / "outputs.txt", dtype=np.int64, ndmin=2)

    states = {ring: phases[ring] % 30 for ring in ("p", "n")}
    steps, words = convert_check.dsp_model(states, {ring: phases[ring] % 120 for ring in ("p", "n")})
    assert len(rtl) == clocks + 1
    assert list(rtl[:clocks, 1]) == steps
    assert list(rtl[:clocks, 2]) == words
    assert max(abs(step) for step in steps) > 30
