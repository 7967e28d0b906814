import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import frontend_fit  # noqa: E402
import offset_fit  # noqa: E402
import ring_split  # noqa: E402
import startup_check  # noqa: E402
import tuning_fit  # noqa: E402
from ringmeas import RecordError, line_fit, read_record  # noqa: E402

SUPPLY = 1.2
STEP = 10e-12


# SYNTHETIC RINGS
def stepped(levels, dwell):
    time = np.arange(0.0, len(levels) * dwell, STEP)
    index = np.minimum((time / dwell).astype(int), len(levels) - 1)
    return time, np.asarray(levels)[index]


def ring_nodes(record, ring, time, frequency):
    """15 ring nodes as sines, each a stage later and inverted from the one before."""
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    for stage in range(15):
        shift = stage / 30.0 + 0.5 * (stage % 2)
        record[f"r{ring}{stage}"] = 0.5 * SUPPLY * (1.0 + np.sin(2.0 * np.pi * (phase - shift)))


def tuning_record(gain_hz, cubic_hz, idle=100e6, levels=None, dwell=100e-9, offset=0.0, lag=0.0):
    if levels is None:
        levels = np.linspace(-0.1, 0.1, 11)
    time, step = stepped(levels, dwell)
    vd = step.copy()
    if lag:
        # first-order settling of the pins behind the source
        for index in range(1, len(vd)):
            vd[index] = vd[index - 1] + (step[index] - vd[index - 1]) * STEP / lag
    x = vd - offset
    ring_p = idle + 0.5 * gain_hz * x + cubic_hz * (x / 0.1) ** 3
    ring_n = idle - 0.5 * gain_hz * x
    record = {"time": time, "vstep": step, "vd": vd, "vdd": np.full_like(time, SUPPLY)}
    ring_nodes(record, "p", time, ring_p)
    ring_nodes(record, "n", time, ring_n)
    return record


def tuning_records(gain_hz, cubic_hz, levels=None, dwell=80e-9, start_hz=0.0):
    """The tuning bench's records, one a level, each level from its operating point. start_hz is a start-up
    error of both rings that decays with 5 ns, the same at every level."""
    if levels is None:
        levels = np.linspace(-0.1, 0.1, 11)
    records = []
    for vd in levels:
        record = tuning_record(gain_hz, cubic_hz, levels=[vd], dwell=dwell)
        if start_hz:
            time = record["time"]
            common = start_hz * np.exp(-time / 5e-9)
            ring_p = 100e6 + 0.5 * gain_hz * vd + cubic_hz * (vd / 0.1) ** 3 + common
            ring_n = 100e6 - 0.5 * gain_hz * vd + common
            ring_nodes(record, "p", time, np.full_like(time, 1.0) * ring_p)
            ring_nodes(record, "n", time, np.full_like(time, 1.0) * ring_n)
        records.append(record)
    return records


def expected_linearity(gain_hz, cubic_hz):
    vd = np.linspace(-0.1, 0.1, 11)
    difference = gain_hz * vd + cubic_hz * (vd / 0.1) ** 3
    slope, _, worst = line_fit(vd, difference)
    return 100.0 * abs(worst) / (abs(slope) * 0.2)


# TUNING
def test_tuning_gain_and_linearity():
    figures = tuning_fit.measure(tuning_records(140e6, 7e3))
    assert figures["steps"] == 11
    slope = 140.0 + 7.12 * 7e3 / 1e6  # cubic share of the least-squares slope, sum(x^4) / sum(x^2) / 0.1^3
    assert figures["gain_mhz_per_v"] == pytest.approx(slope, rel=2e-3)
    assert figures["linearity_pct"] == pytest.approx(expected_linearity(140e6, 7e3), abs=2e-3)
    assert figures["fp_idle_mhz"] == pytest.approx(100.0, rel=1e-4)


def test_tuning_levels_in_any_order():
    records = tuning_records(140e6, 7e3)
    assert tuning_fit.measure(records[::-1]) == pytest.approx(tuning_fit.measure(records))


def test_tuning_straight_line_reads_near_zero():
    figures = tuning_fit.measure(tuning_records(140e6, 0.0))
    assert figures["linearity_pct"] < 2e-3
    assert figures["gain_mhz_per_v"] == pytest.approx(140.0, rel=1e-3)


def test_tuning_catches_factor_two_and_swapped_rings():
    assert tuning_fit.measure(tuning_records(280e6, 0.0))["gain_mhz_per_v"] == pytest.approx(280.0, rel=1e-3)
    records = tuning_records(140e6, 0.0)
    for record in records:
        for stage in range(15):
            record[f"rp{stage}"], record[f"rn{stage}"] = record[f"rn{stage}"], record[f"rp{stage}"]
    assert tuning_fit.measure(records)["gain_mhz_per_v"] == pytest.approx(-140.0, rel=1e-3)


def test_tuning_start_up_is_not_curvature():
    figures = tuning_fit.measure(tuning_records(140e6, 0.0, start_hz=2e6))
    assert figures["linearity_pct"] < 2e-3
    assert figures["gain_mhz_per_v"] == pytest.approx(140.0, rel=1e-3)


def test_tuning_needs_enough_levels():
    with pytest.raises(RecordError):
        tuning_fit.measure(tuning_records(140e6, 0.0, levels=[0.0, 0.1]))


def test_tuning_refuses_a_level_twice_and_a_short_level():
    with pytest.raises(RecordError, match="same input level"):
        tuning_fit.measure(tuning_records(140e6, 0.0, levels=[0.0, 0.05, 0.05, 0.1]))
    records = tuning_records(140e6, 0.0)
    records[3] = tuning_record(140e6, 0.0, levels=[-0.04], dwell=30e-9)
    with pytest.raises(RecordError, match="settled input levels"):
        tuning_fit.measure(records)


def test_tuning_reads_eleven_records(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        tuning_fit.read_levels(str(tmp_path))


def test_worst_residual_in_both_orders():
    x = np.arange(7.0)
    for bump in (+1.0, -1.0):
        y = 2.0 * x
        y[2] += 0.3 * bump
        y[5] -= 0.6 * bump
        _, _, worst = line_fit(x, y)
        assert abs(worst) > 0.4
        assert np.sign(worst) == -bump


# FRONT END
def frontend_record(gm, cubic, points=21):
    vd = np.linspace(-0.1, 0.1, points)
    ramp = np.linspace(0.0, 1.0, points)
    return {
        "v-sweep": vd + 0.7,
        "vd": vd,
        "idiff": gm * vd + cubic * vd ** 3,
        "iring": np.full(points, 200e-6),
        "if_p": 0.08 - 0.02 * ramp,
        "if_n": 0.06 + 0.02 * ramp,
        "cascode_p": np.full(points, 0.2),
        "cascode_n": np.full(points, 0.3),
        "tail": 0.1 + 0.1 * ramp,
        "pair": 0.3 - 0.1 * ramp,
        "xp": np.full(points, 0.9),
        "xn": np.full(points, 0.9),
        "kick": np.full(points, 1e-10),
    }


def test_frontend_known_answer():
    figures = frontend_fit.measure(frontend_record(150e-6, -20e-6), 27.0)
    assert figures["gm_ua_per_v"] == pytest.approx(150.0 - 20.0 * 7.12e-3, rel=1e-3)
    vd = np.linspace(-0.1, 0.1, 21)
    _, _, worst = line_fit(vd, 150e-6 * vd - 20e-6 * vd ** 3)
    assert figures["linearity_pct"] == pytest.approx(100 * abs(worst) / (figures["gm_ua_per_v"] * 1e-6 * 0.2), rel=1e-3)
    assert figures["tail_margin_v"] == pytest.approx(0.1)
    assert figures["pair_margin_ut"] == pytest.approx(0.2 / 0.025865, rel=1e-3)
    assert figures["ring_current_ua"] == pytest.approx(100.0)
    assert figures["startup_leak_na"] == pytest.approx(0.1)


def test_frontend_worst_margin_in_both_orders():
    figures = frontend_fit.measure(frontend_record(150e-6, 0.0), 100.0)
    assert figures["if_p_margin_v"] == pytest.approx(0.06)
    assert figures["if_n_margin_v"] == pytest.approx(0.06)
    assert figures["cascode_p_margin_v"] == pytest.approx(0.2)
    assert figures["cascode_n_margin_v"] == pytest.approx(0.3)
    assert figures["pair_margin_ut"] == pytest.approx(0.2 / 0.032157, rel=1e-3)


def test_frontend_sign_and_factor_two():
    straight = frontend_fit.measure(frontend_record(150e-6, 0.0), 27.0)
    assert straight["linearity_pct"] < 1e-9
    assert frontend_fit.measure(frontend_record(300e-6, 0.0), 27.0)["gm_ua_per_v"] == pytest.approx(300.0)
    assert frontend_fit.measure(frontend_record(-150e-6, 0.0), 27.0)["gm_ua_per_v"] == pytest.approx(-150.0)


def test_frontend_short_or_garbled_sweep_fails():
    record = frontend_record(150e-6, 0.0)
    short = {name: values[:15] for name, values in record.items()}
    with pytest.raises(RecordError):
        frontend_fit.measure(short, 27.0)
    del record["pair"]
    with pytest.raises(RecordError):
        frontend_fit.measure(record, 27.0)


# RING SPLIT
def ring_split_record(gain_hz_per_a, cubic_hz, levels=(88e-6, 90e-6, 95e-6, 100e-6, 105e-6, 110e-6), dwell=100e-9):
    time, current = stepped(levels, dwell)
    offset = (current - 100e-6) / 10e-6
    frequency = 100e6 + gain_hz_per_a * (current - 100e-6) + cubic_hz * offset ** 3 - 2e6 * offset ** 2
    record = {"time": time, "iin": current, "vdd": np.full_like(time, SUPPLY)}
    ring_nodes(record, "", time, frequency)
    return record


def expected_ring_linearity(gain_hz_per_a, cubic_hz):
    swing = np.linspace(-7.5e-6, 7.5e-6, 11)
    difference = 2 * (gain_hz_per_a * swing + cubic_hz * (swing / 10e-6) ** 3)
    slope, _, worst = line_fit(swing, difference)
    return 100.0 * abs(worst) / (abs(slope) * 15e-6)


def test_ring_split_known_answer():
    figures = ring_split.measure(ring_split_record(0.86e12, -20e3))
    assert figures["levels"] == 5
    assert figures["ring_idle_mhz"] == pytest.approx(100.0, abs=2e-3)
    assert figures["ring_linearity_pct"] == pytest.approx(expected_ring_linearity(0.86e12, -20e3), rel=0.05)
    assert figures["ring_line_pct"] > 5 * figures["ring_linearity_pct"]


def test_ring_split_even_curvature_cancels():
    figures = ring_split.measure(ring_split_record(0.86e12, 0.0))
    assert figures["ring_linearity_pct"] < 1e-3
    assert figures["ring_gain_mhz_per_ua"] == pytest.approx(0.86, rel=2e-3)


def test_ring_split_factor_two_and_sign():
    assert ring_split.measure(ring_split_record(1.72e12, 0.0))["ring_gain_mhz_per_ua"] == pytest.approx(1.72, rel=2e-3)
    assert ring_split.measure(ring_split_record(-0.86e12, 0.0))["ring_gain_mhz_per_ua"] == pytest.approx(-0.86, rel=2e-3)


def test_ring_split_needs_five_levels_across_the_swing():
    with pytest.raises(RecordError):
        ring_split.measure(ring_split_record(0.86e12, 0.0, levels=(88e-6, 95e-6, 100e-6, 105e-6)))
    with pytest.raises(RecordError):
        ring_split.measure(ring_split_record(0.86e12, 0.0, levels=(88e-6, 98e-6, 99e-6, 100e-6, 101e-6, 102e-6)))


# OFFSET
def offset_levels(offset):
    """The offset bench's two records, one a level."""
    return [tuning_record(140e6, 0.0, levels=[vd], dwell=50e-9, offset=offset) for vd in (0.0, 0.05)]


def test_offset_known_answer():
    figures = offset_fit.measure(offset_levels(3e-3))
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["gain_mhz_per_v"] == pytest.approx(140.0, rel=1e-3)


def test_offset_sign():
    assert offset_fit.measure(offset_levels(-5e-3))["offset_mv"] == pytest.approx(-5.0, abs=0.02)


def test_offset_needs_two_levels():
    with pytest.raises(RecordError):
        offset_fit.measure(offset_levels(0.0)[:1])


# STARTUP
def thermometer(state):
    bits = np.zeros(15, dtype=bool)
    if state <= 15:
        bits[:state] = True
    else:
        bits[state - 15:] = True
    return bits ^ (np.arange(15) % 2 == 1)


RAMP_S = 0.2222e-6      # 90% of the supply at 0.2 us
RELEASE_S = 0.2e-6


def startup_record(settle_p, settle_n, end=0.55e-6, step=20e-12, release=RELEASE_S):
    time = np.arange(0.0, end, step)
    record = {"time": time, "vdd": SUPPLY * np.minimum(time / RAMP_S, 1.0)}
    record["rst_n"] = np.where(time < release, 0.0, record["vdd"])
    rng = np.random.default_rng(7)
    for ring, settle in (("tp", settle_p), ("tn", settle_n)):
        states = (time * 100e6 * 30).astype(int) % 30
        taps = np.array([thermometer(state) for state in states]).T.astype(float)
        early = time < settle
        taps[:, early] = rng.integers(0, 2, size=(15, np.sum(early)))
        for stage in range(15):
            record[f"{ring}{stage}"] = taps[stage] * record["vdd"]
    return record


def parked_record(glitches=()):
    """Both rings parked with the wavefront at node 0 until release, then running; each glitch flips one tap."""
    record = startup_record(0.0, 0.0)
    time = record["time"]
    parked = thermometer(15).astype(float)
    for ring in ("tp", "tn"):
        for stage in range(15):
            node = record[f"{ring}{stage}"]
            node[time < RELEASE_S] = parked[stage] * record["vdd"][time < RELEASE_S]
    for ring, stage, start, stop in glitches:
        node = record[f"{ring}{stage}"]
        inside = (time >= start) & (time < stop)
        node[inside] = record["vdd"][inside] - node[inside]
    return record


def test_startup_known_answer():
    assert startup_check.measure(startup_record(0.25e-6, 0.30e-6)) == pytest.approx(0.10, abs=1e-3)


def test_startup_worst_ring_in_both_orders():
    assert startup_check.measure(startup_record(0.30e-6, 0.25e-6)) == pytest.approx(0.10, abs=1e-3)
    assert startup_check.measure(startup_record(0.25e-6, 0.40e-6)) == pytest.approx(0.20, abs=1e-3)


def test_startup_before_the_supply_counts_as_zero():
    assert startup_check.measure(startup_record(0.1e-6, 0.15e-6)) == 0.0


def test_reset_edges_parked_ring_reads_zero():
    assert startup_check.reset_edges(parked_record()) == 0


def test_reset_edges_counts_each_edge():
    # node 0 dropping for 10 ns moves the wavefront on and back, two edges, on either ring
    record = parked_record([("tp", 0, 0.10e-6, 0.11e-6), ("tn", 0, 0.15e-6, 0.16e-6)])
    assert startup_check.reset_edges(record) == 4


def test_reset_edges_count_a_glitch_away_from_node_0():
    # two glitches of one tap each give two edges, on either ring
    record = parked_record([("tp", 3, 0.10e-6, 0.11e-6), ("tn", 7, 0.15e-6, 0.16e-6)])
    assert startup_check.reset_edges(record) == 4


def test_reset_edges_count_node_0_falling_in_an_unsettled_ring():
    # after the park every edge counts, the two of tap 5 and the two of node 0
    record = parked_record([("tp", 0, 0.10e-6, 0.11e-6), ("tp", 5, 0.09e-6, 0.12e-6)])
    assert startup_check.reset_edges(record) == 4


def test_reset_edges_ignore_an_unbiased_ring_settling():
    # every node high until 0.15 us, then the odd nodes fall to the parked word one by one
    record = parked_record()
    time = record["time"]
    for stage in range(1, 15, 2):
        node = record[f"tn{stage}"]
        early = time < 0.15e-6 + stage * 2e-9
        node[early] = record["vdd"][early]
    assert startup_check.reset_edges(record) == 0


def test_reset_edges_ignore_the_running_ring_after_release():
    record = parked_record([("tn", 0, 0.30e-6, 0.31e-6)])
    assert startup_check.reset_edges(record) == 0


def test_reset_edges_of_a_ring_running_under_reset():
    # a ring at 100 MHz makes 30 tap edges every 10 ns, counted from its first pass through the park
    record = startup_record(0.0, 0.0)
    supply_up = record["time"][np.nonzero(record["vdd"] >= startup_check.LOGIC_SUPPLY_V)[0][0]]
    first_park = (np.floor(supply_up * 100e6 * 30 / 30) * 30 + 15) / (100e6 * 30)
    if first_park < supply_up:
        first_park += 10e-9
    expected = 2 * 30 * 100e6 * (RELEASE_S - first_park)
    assert startup_check.reset_edges(record) == pytest.approx(expected, abs=4)


def test_reset_edges_count_the_wavefront_leaving_the_park():
    # parked, then the ring takes one step away and one back while rst_n is low
    record = parked_record([("tp", 0, 0.12e-6, 0.13e-6)])
    assert startup_check.reset_edges(record) == 2
    # a wavefront arriving at node 0 before the first park is the ring settling
    record = parked_record()
    early = record["time"] < 0.10e-6
    record["tn14"][early] = 0.0
    assert startup_check.reset_edges(record) == 0


def test_reset_edges_need_rst_n():
    record = parked_record()
    del record["rst_n"]
    with pytest.raises(RecordError):
        startup_check.reset_edges(record)
    record = parked_record()
    record["rst_n"] = record["vdd"].copy()
    with pytest.raises(RecordError):
        startup_check.reset_edges(record)


def test_startup_three_wavefronts_fail():
    record = startup_record(0.25e-6, 0.25e-6)
    for stage in range(15):
        record[f"tn{stage}"] = record["vdd"] * ((stage // 5) % 2)
    with pytest.raises(RecordError):
        startup_check.measure(record)


def test_startup_stopped_ring_fails():
    record = startup_record(0.25e-6, 0.25e-6)
    for stage in range(15):
        record[f"tp{stage}"] = record["vdd"] * (stage % 2 == 0)
    with pytest.raises(RecordError):
        startup_check.measure(record)


# RECORDS
def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_record(str(tmp_path / "absent.dat"))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" time vd tp\n 0 0.1 0.2\n 1e-9 x 0.3\n")
    with pytest.raises(RecordError):
        read_record(str(path))
    path.write_text(" time vd tp\n 0 0.1 0.2\n 1e-9 0.3\n")
    with pytest.raises(RecordError):
        read_record(str(path))
    path.write_text("")
    with pytest.raises(RecordError):
        read_record(str(path))


def test_record_reads_named_columns(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" time vd tp\n 0 0.1 0.2\n 1e-9 0.1 0.3\n")
    record = read_record(str(path))
    assert list(record) == ["time", "vd", "tp"]
    assert record["tp"][1] == pytest.approx(0.3)
