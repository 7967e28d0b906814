import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import offset_fit  # noqa: E402
from ringmeas import RecordError  # noqa: E402

SUPPLY = 1.2
STEP = 10e-12


# SYNTHETIC RINGS
def offset_record(gain_hz=140e6, offset=0.0, dwells=(50e-9, 100e-9), levels=(0.0, 0.05), lag=0.0,
                  idle=100e6, common_settle=0.0):
    """The offset bench's record: vd held, then stepped, with ideal straight rings."""
    edges = np.concatenate(([0.0], np.cumsum(dwells)))
    time = np.arange(0.0, edges[-1], STEP)
    step = np.asarray(levels)[np.searchsorted(edges, time, side="right") - 1]
    vd = step.copy()
    if lag:
        for index in range(1, len(vd)):
            vd[index] = vd[index - 1] + (step[index] - vd[index - 1]) * STEP / lag
    x = vd - offset
    common = 0.5e6 * np.exp(-time / common_settle) if common_settle else 0.0
    frequency = {"p": idle + common + 0.5 * gain_hz * x, "n": idle + common - 0.5 * gain_hz * x}
    record = {"time": time, "vstep": step, "vd": vd, "vdd": np.full_like(time, SUPPLY)}
    for ring, ring_frequency in frequency.items():
        phase = np.concatenate(([0.0], np.cumsum(0.5 * (ring_frequency[1:] + ring_frequency[:-1]) * STEP)))
        for stage in range(15):
            shift = stage / 30.0 + 0.5 * (stage % 2)
            record[f"r{ring}{stage}"] = 0.5 * SUPPLY * (1.0 + np.sin(2.0 * np.pi * (phase - shift)))
    return record


# KNOWN ANSWERS
@pytest.mark.parametrize("offset", [3e-3, -5e-3])
def test_offset_and_its_sign(offset):
    figures = offset_fit.measure(offset_record(offset=offset))
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=0.02)
    assert figures["gain_mhz_per_v"] == pytest.approx(140.0, rel=2e-3)


def test_doubled_gain_keeps_the_offset():
    figures = offset_fit.measure(offset_record(gain_hz=280e6, offset=3e-3))
    assert figures["gain_mhz_per_v"] == pytest.approx(280.0, rel=2e-3)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.02)


def test_settling_input_and_start():
    # the pins follow the step through a 20 ns pole, and both rings start 0.5 MHz fast
    figures = offset_fit.measure(offset_record(offset=3e-3, lag=20e-9, common_settle=5e-9))
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.05)


def test_step_down_reads_the_same():
    figures = offset_fit.measure(offset_record(offset=-2e-3, levels=(0.05, 0.0), dwells=(50e-9, 100e-9)))
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=0.02)


# RECORDS IT MUST REFUSE
def test_swapped_rings():
    record = offset_record(offset=3e-3)
    for stage in range(15):
        record[f"rp{stage}"], record[f"rn{stage}"] = record[f"rn{stage}"], record[f"rp{stage}"]
    with pytest.raises(RecordError, match="not positive"):
        offset_fit.measure(record)


def test_first_level_too_short():
    with pytest.raises(RecordError, match="input steps"):
        offset_fit.measure(offset_record(dwells=(30e-9, 100e-9)))


def test_step_too_short():
    with pytest.raises(RecordError, match="shorter than"):
        offset_fit.measure(offset_record(dwells=(50e-9, 50e-9)))


def test_one_level_only():
    with pytest.raises(RecordError, match="input steps"):
        offset_fit.measure(offset_record(dwells=(150e-9,), levels=(0.0,)))
