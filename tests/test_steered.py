import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import steered  # noqa: E402
from ringmeas import RecordError  # noqa: E402

SUPPLY = 1.32
STEP = 10e-12


# SYNTHETIC RINGS
def record(frequency_p, frequency_n, length=160e-9, vin=0.0, settle=None):
    """Both rings' 15 nodes as sines, each a stage later and inverted from the one before."""
    time = np.arange(0.0, length, STEP)
    data = {"time": time, "vin": np.full(len(time), vin), "vdd": np.full(len(time), SUPPLY)}
    for ring, frequency in (("p", frequency_p), ("n", frequency_n)):
        rate = np.full(len(time), frequency)
        if settle is not None:
            rate *= 1.0 + settle * np.exp(-time / 40e-9)
        phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * STEP)))
        for stage in range(15):
            shift = stage / 30.0 + 0.5 * (stage % 2)
            data[f"r{ring}{stage}"] = 0.5 * SUPPLY * (1.0 + np.sin(2.0 * np.pi * (phase - shift)))
    return data


# KNOWN ANSWER
def test_steered_known_answer():
    figures = steered.measure(record(52.8e6, 139.1e6, vin=SUPPLY))
    assert figures["ring_p_mhz"] == pytest.approx(52.8, rel=1e-4)
    assert figures["ring_n_mhz"] == pytest.approx(139.1, rel=1e-4)
    assert figures["ring_max_mhz"] == pytest.approx(139.1, rel=1e-4)
    assert figures["vin_v"] == pytest.approx(SUPPLY)
    assert abs(figures["drift_p_pct"]) < 0.01 and abs(figures["drift_n_pct"]) < 0.01


def test_steered_largest_ring_in_both_orders():
    assert steered.measure(record(140e6, 40e6))["ring_max_mhz"] == pytest.approx(140, rel=1e-4)
    assert steered.measure(record(40e6, 140e6))["ring_max_mhz"] == pytest.approx(140, rel=1e-4)


def test_steered_shows_a_ring_still_settling():
    figures = steered.measure(record(100e6, 100e6, settle=0.2))
    assert figures["drift_p_pct"] < -0.5


# INPUTS IT MUST REFUSE
def test_steered_needs_two_periods_of_the_slow_ring():
    with pytest.raises(RecordError):
        steered.measure(record(15e6, 130e6))


def test_steered_needs_a_run_longer_than_the_window():
    with pytest.raises(RecordError):
        steered.measure(record(100e6, 100e6, length=90e-9))
