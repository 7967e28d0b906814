import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import offset_fit  # noqa: E402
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


def expected_linearity(gain_hz, cubic_hz):
    vd = np.linspace(-0.1, 0.1, 11)
    difference = gain_hz * vd + cubic_hz * (vd / 0.1) ** 3
    slope, _, worst = line_fit(vd, difference)
    return 100.0 * abs(worst) / (abs(slope) * 0.2)


# TUNING
def test_tuning_gain_and_linearity():
    figures = tuning_fit.measure(tuning_record(140e6, 7e3))
    assert figures["steps"] == 11
    slope = 140.0 + 7.12 * 7e3 / 1e6  # cubic share of the least-squares slope, sum(x^4) / sum(x^2) / 0.1^3
    assert figures["gain_mhz_per_v"] == pytest.approx(slope, rel=2e-3)
    assert figures["linearity_pct"] == pytest.approx(expected_linearity(140e6, 7e3), abs=2e-3)
    assert figures["fp_idle_mhz"] == pytest.approx(100.0, rel=1e-4)


def test_tuning_straight_line_reads_near_zero():
    figures = tuning_fit.measure(tuning_record(140e6, 0.0))
    assert figures["linearity_pct"] < 2e-3
    assert figures["gain_mhz_per_v"] == pytest.approx(140.0, rel=1e-3)


def test_tuning_catches_factor_two_and_swapped_rings():
    assert tuning_fit.measure(tuning_record(280e6, 0.0))["gain_mhz_per_v"] == pytest.approx(280.0, rel=1e-3)
    record = tuning_record(140e6, 0.0)
    for stage in range(15):
        record[f"rp{stage}"], record[f"rn{stage}"] = record[f"rn{stage}"], record[f"rp{stage}"]
    assert tuning_fit.measure(record)["gain_mhz_per_v"] == pytest.approx(-140.0, rel=1e-3)


def test_tuning_slow_input_settling_is_not_curvature():
    figures = tuning_fit.measure(tuning_record(140e6, 0.0, lag=30e-9, levels=np.linspace(-0.12, 0.1, 12)))
    assert figures["steps"] == 11
    assert figures["linearity_pct"] < 5e-3
    assert figures["gain_mhz_per_v"] == pytest.approx(140.0, rel=2e-3)


def test_tuning_needs_enough_steps():
    with pytest.raises(RecordError):
        tuning_fit.measure(tuning_record(140e6, 0.0, levels=[0.0, 0.1]))


def test_worst_residual_in_both_orders():
    x = np.arange(7.0)
    for bump in (+1.0, -1.0):
        y = 2.0 * x
        y[2] += 0.3 * bump
        y[5] -= 0.6 * bump
        _, _, worst = line_fit(x, y)
        assert abs(worst) > 0.4
        assert np.sign(worst) == -bump


# OFFSET
def test_offset_known_answer():
    record = tuning_record(140e6, 0.0, levels=[0.0, 0.05], offset=3e-3)
    figures = offset_fit.measure(record)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["gain_mhz_per_v"] == pytest.approx(140.0, rel=1e-3)


def test_offset_sign():
    record = tuning_record(140e6, 0.0, levels=[0.0, 0.05], offset=-5e-3)
    assert offset_fit.measure(record)["offset_mv"] == pytest.approx(-5.0, abs=0.02)


def test_offset_needs_two_steps():
    with pytest.raises(RecordError):
        offset_fit.measure(tuning_record(140e6, 0.0, levels=[0.0]))


# STARTUP
def thermometer(state):
    bits = np.zeros(15, dtype=bool)
    if state <= 15:
        bits[:state] = True
    else:
        bits[state - 15:] = True
    return bits ^ (np.arange(15) % 2 == 1)


def startup_record(settle_p, settle_n, end=1.4e-6, step=20e-12):
    time = np.arange(0.0, end, step)
    record = {"time": time, "vdd": SUPPLY * np.minimum(time / 1e-6, 1.0)}
    rng = np.random.default_rng(7)
    for ring, settle in (("tp", settle_p), ("tn", settle_n)):
        states = (time * 100e6 * 30).astype(int) % 30
        taps = np.array([thermometer(state) for state in states]).T.astype(float)
        early = time < settle
        taps[:, early] = rng.integers(0, 2, size=(15, np.sum(early)))
        for stage in range(15):
            record[f"{ring}{stage}"] = taps[stage] * record["vdd"]
    return record


def test_startup_known_answer():
    assert startup_check.measure(startup_record(1.0e-6, 1.05e-6)) == pytest.approx(0.15, abs=1e-3)


def test_startup_worst_ring_in_both_orders():
    assert startup_check.measure(startup_record(1.05e-6, 1.0e-6)) == pytest.approx(0.15, abs=1e-3)
    assert startup_check.measure(startup_record(1.0e-6, 1.1e-6)) == pytest.approx(0.20, abs=1e-3)


def test_startup_before_the_supply_counts_as_zero():
    assert startup_check.measure(startup_record(0.5e-6, 0.6e-6)) == 0.0


def test_startup_three_wavefronts_fail():
    record = startup_record(1.0e-6, 1.0e-6)
    for stage in range(15):
        record[f"tn{stage}"] = record["vdd"] * ((stage // 5) % 2)
    with pytest.raises(RecordError):
        startup_check.measure(record)


def test_startup_stopped_ring_fails():
    record = startup_record(1.0e-6, 1.0e-6)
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
