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
RING_N_ADVANCE = 57         # states a clock, ring N near 95 MHz
FULL_SCALE = 17203


# SYNTHETIC RINGS
def step_pattern(clocks, levels=(-5, 0, 5), dither=4, seed=5):
    """True step for samples 1 .. clocks - 1 as three levels with a seeded dither."""
    rng = np.random.default_rng(seed)
    segment = -(-clocks // len(levels))
    level = np.repeat(levels, segment)[: clocks - 1]
    return level + rng.integers(-dither, dither + 1, size=clocks - 1)


def ideal_outputs(first_phase, pattern, edges):
    """Step and data after each edge from reset, by convolution rather than registers."""
    steps = np.zeros(edges, dtype=np.int64)
    steps[2] = (first_phase + 15) % 30 - 15
    steps[3:] = pattern[: edges - 3]
    integral1 = np.concatenate(([0], np.cumsum(steps)))[:edges]
    integral2 = np.concatenate(([0], np.cumsum(integral1)))[:edges]
    data = np.zeros(edges, dtype=np.int64)
    samples = [0, 0]
    for edge in range(31, edges, 32):
        samples.append(integral2[edge - 1])
        value = samples[-1] - 2 * samples[-2] + samples[-3]
        data[edge:] = value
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


def make_record(folder, clocks=140, pattern=None, first_phase=4, step_scale=1, data_scale=1,
                output_shift=0, step_errors=(), word_errors=(), swap_rings=False,
                invert_clock=False, supply=VDD):
    """Write convert.dat for two ideal rings and a dsp that answers exactly; return the truth."""
    if pattern is None:
        pattern = step_pattern(clocks)
    absolute = FIRST_EDGE + PERIOD * np.arange(clocks + 2)
    first = int(np.argmax(absolute > RELEASE))
    edges = absolute[first:]
    count = len(edges)

    # ring phases sit half a state from any tap change at every edge
    advance_n = np.full(len(absolute) - 1, RING_N_ADVANCE)
    advance_p = advance_n.copy()
    advance_p[first:first + len(pattern)] += pattern
    state_n = 7.5 + np.concatenate(([0], np.cumsum(advance_n)))
    state_p = state_n[0] + first_phase + np.concatenate(([0], np.cumsum(advance_p)))
    state_p -= state_p[first] - (state_n[first] + first_phase)

    steps, data = ideal_outputs(first_phase, pattern, count)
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

    # time grid holding every corner of every waveform
    slope_n = np.diff(state_n) / PERIOD
    slope_p = np.diff(state_p) / PERIOD
    stop = absolute[-1] + 0.5 * PERIOD
    knots = np.concatenate(([0.0], absolute, [stop]))
    knots_n = np.concatenate(([state_n[0] - slope_n[0] * absolute[0]], state_n, [state_n[-1] + slope_n[-1] * 0.5 * PERIOD]))
    knots_p = np.concatenate(([state_p[0] - slope_p[0] * absolute[0]], state_p, [state_p[-1] + slope_p[-1] * 0.5 * PERIOD]))
    corners = [knots, absolute - EDGE_RAMP / 2, absolute + EDGE_RAMP / 2,
               absolute + PERIOD / 2 - EDGE_RAMP / 2, absolute + PERIOD / 2 + EDGE_RAMP / 2,
               [RELEASE - 50e-12, RELEASE + 50e-12],
               edges + OUTPUT_DELAY, edges + OUTPUT_DELAY + OUTPUT_RAMP]
    for knot_states in (knots_n, knots_p):
        low, high = np.floor(knot_states[0]), np.ceil(knot_states[-1])
        for offset in (-TAP_RAMP / 2, TAP_RAMP / 2):
            corners.append(np.interp(np.arange(low, high) + offset, knot_states, knots))
    grid = np.unique(np.concatenate([np.ravel(c) for c in corners]))
    grid = grid[(grid >= 0) & (grid <= stop)]

    # waveforms
    clock_time = np.ravel(np.column_stack((absolute - EDGE_RAMP / 2, absolute + EDGE_RAMP / 2,
                                           absolute + PERIOD / 2 - EDGE_RAMP / 2,
                                           absolute + PERIOD / 2 + EDGE_RAMP / 2)))
    clock_level = np.tile([0.0, supply, supply, 0.0], len(absolute))
    clock = np.interp(grid, clock_time, clock_level, left=0.0)
    if invert_clock:
        clock = supply - clock
    reset = np.interp(grid, [RELEASE - 50e-12, RELEASE + 50e-12], [0.0, supply])
    taps_n = [level * supply / VDD for level in tap_levels(np.interp(grid, knots, knots_n))]
    taps_p = [level * supply / VDD for level in tap_levels(np.interp(grid, knots, knots_p))]
    if swap_rings:
        taps_p, taps_n = taps_n, taps_p

    names = ["time", "vdd", "sampclk", "rstn"]
    columns = [grid, np.full(len(grid), supply), clock, reset]
    names += [f"tp{i}" for i in range(15)] + [f"tn{i}" for i in range(15)]
    columns += taps_p + taps_n
    names += [f"step{i}" for i in range(6)] + [f"data{i}" for i in range(16)]
    columns += bit_columns(steps, 6, edges + OUTPUT_DELAY, grid)
    columns += bit_columns(data, 16, edges + OUTPUT_DELAY, grid)
    np.savetxt(folder / "convert.dat", np.column_stack(columns), fmt="%.9e",
               header=" ".join(names), comments="")
    return {"steps": steps, "data": data, "pattern": pattern, "edges": count - 1}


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


# KNOWN ANSWER
@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    return folder, make_record(folder)


def test_clean_record_has_no_errors(clean):
    folder, truth = clean
    code, figures, _ = run_check(folder)
    steps, words = compared(truth)
    assert code == 0
    assert figures == {"clocks": len(steps), "words": len(words), "state_errors": 0, "word_error_pct": 0.0}


def test_reference_reads_the_known_steps(clean):
    folder, truth = clean
    record = convert_check.read_record(folder / "convert.dat")
    edges = convert_check.sampling_edges(record)
    phases = convert_check.reference_phases(record, edges[:-1])
    steps, words = convert_check.dsp_model(phases)
    assert phases[0] == 4
    assert steps[3:] == list(truth["pattern"][: len(steps) - 3])
    assert words == list(truth["data"][: len(words)])


def test_constant_step_gives_a_gain_of_1024(tmp_path):
    make_record(tmp_path, clocks=140, pattern=np.full(139, 6))
    record = convert_check.read_record(tmp_path / "convert.dat")
    edges = convert_check.sampling_edges(record)
    _, words = convert_check.dsp_model(convert_check.reference_phases(record, edges[:-1]))
    assert [words[edge] for edge in (95, 127)] == [6144, 6144]


@pytest.mark.xfail(strict=True, reason="a true step of 16 is overrange and folds to -14 in the fixed window")
def test_large_steps_follow_the_window(tmp_path):
    # steps of 15 and 16 after the first word
    rng = np.random.default_rng(11)
    pattern = np.concatenate((10 + rng.integers(-2, 3, 40), 13 + rng.integers(-3, 4, 99)))
    truth = make_record(tmp_path, pattern=pattern)
    assert np.max(pattern[40:]) >= 15
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["state_errors"] == 0 and figures["word_error_pct"] == 0.0
    assert truth["data"][-1] > 12 * 1024


@pytest.mark.parametrize("residue, last_step, step", [
    (15, 1, 15), (15, 15, 15), (15, 0, -15), (15, -1, -15), (15, -15, -15),
    (14, -15, 14), (16, 15, -14), (0, 15, 0), (29, 1, -1), (1, -1, 1)])
def test_step_window(residue, last_step, step):
    assert convert_check.step_window(residue, last_step) == step


def test_full_scale_steps_in_both_directions(tmp_path):
    # vin from 0.6 to 0.8 V and back; a window that follows the last word reads +8 as -22
    rng = np.random.default_rng(17)
    levels = np.repeat([-8, 8, -8], [64, 64, 71])
    pattern = levels + rng.integers(-2, 3, len(levels))
    truth = make_record(tmp_path, clocks=200, pattern=pattern)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["state_errors"] == 0 and figures["word_error_pct"] == 0.0
    assert np.min(truth["data"]) < -7 * 1024 and np.max(truth["data"]) > 7 * 1024


def test_fifteen_takes_the_sign_of_the_last_step(tmp_path):
    pattern = np.tile([3, 15, 15, 9, 15, 0, -15, -15, -4, -15, 14, -14, 2, 12], 10)[:139]
    truth = make_record(tmp_path, pattern=pattern)
    record = convert_check.read_record(tmp_path / "convert.dat")
    edges = convert_check.sampling_edges(record)
    steps, _ = convert_check.dsp_model(convert_check.reference_phases(record, edges[:-1]))
    assert steps[3:] == list(pattern[: len(steps) - 3])
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["state_errors"] == 0 and figures["word_error_pct"] == 0.0
    assert truth["edges"] > 130


def test_supply_sets_the_threshold(tmp_path):
    truth = make_record(tmp_path, supply=1.08)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["state_errors"] == 0 and figures["word_error_pct"] == 0.0
    assert figures["clocks"] == truth["edges"] - 2


# FAULTS IT MUST SEE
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
    make_record(tmp_path, invert_clock=True)
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["state_errors"] > 20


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


@pytest.mark.parametrize("damage", ["word", "short_row", "no_column", "empty", "backwards"])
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


def test_unknown_output_bit(tmp_path):
    make_record(tmp_path, clocks=40)
    path = tmp_path / "convert.dat"
    table = np.loadtxt(path, skiprows=1)
    header = path.read_text().splitlines()[0]
    table[:, header.split().index("data3")] = 0.5
    np.savetxt(path, table, fmt="%.9e", header=header, comments="")
    code, _, message = run_check(tmp_path)
    assert code != 0 and "unknown" in message


def test_taps_are_read_one_setup_time_before_the_clock(tmp_path, monkeypatch):
    make_record(tmp_path, clocks=40)
    record = convert_check.read_record(str(tmp_path / "convert.dat"))
    edges = convert_check.sampling_edges(record)
    seen = []
    original = convert_check.reference_phases

    def spy(record, times):
        seen.append(np.array(times))
        return original(record, times)

    monkeypatch.setattr(convert_check, "reference_phases", spy)
    convert_check.check(record)
    assert np.allclose(seen[0], edges[:-1] - 0.11e-9, rtol=0, atol=1e-15)
