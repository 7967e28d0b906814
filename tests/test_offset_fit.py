import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import offset_fit  # noqa: E402
from ringmeas import RecordError, read_record  # noqa: E402

SUPPLY = 1.2
STEP = 10e-12


# SYNTHETIC RINGS
def level_record(vd, gain_hz=140e6, offset=0.0, dwell=50e-9, idle=100e6, common_settle=0.0):
    """One level of the offset bench: vd held from the start, with ideal straight rings. common_settle is a
    start-up error of both rings."""
    time = np.arange(0.0, dwell, STEP)
    step = np.full_like(time, vd)
    pins = step.copy()
    x = pins - offset
    common = 0.5e6 * np.exp(-time / common_settle) if common_settle else 0.0
    frequency = {"p": idle + common + 0.5 * gain_hz * x, "n": idle + common - 0.5 * gain_hz * x}
    record = {"time": time, "vstep": step, "vd": pins, "vdd": np.full_like(time, SUPPLY)}
    for ring, ring_frequency in frequency.items():
        phase = np.concatenate(([0.0], np.cumsum(0.5 * (ring_frequency[1:] + ring_frequency[:-1]) * STEP)))
        for stage in range(15):
            shift = stage / 30.0 + 0.5 * (stage % 2)
            record[f"r{ring}{stage}"] = 0.5 * SUPPLY * (1.0 + np.sin(2.0 * np.pi * (phase - shift)))
    return record


def offset_records(levels=(0.0, 0.05), **options):
    return [level_record(vd, **options) for vd in levels]


# KNOWN ANSWERS
@pytest.mark.parametrize("offset", [3e-3, -5e-3])
def test_offset_and_its_sign(offset):
    figures = offset_fit.measure(offset_records(offset=offset))
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=0.02)
    assert figures["gain_mhz_per_v"] == pytest.approx(140.0, rel=2e-3)


def test_doubled_gain_keeps_the_offset():
    figures = offset_fit.measure(offset_records(gain_hz=280e6, offset=3e-3))
    assert figures["gain_mhz_per_v"] == pytest.approx(280.0, rel=2e-3)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.02)


def test_settling_start():
    # both rings start 0.5 MHz fast and settle with 5 ns
    figures = offset_fit.measure(offset_records(offset=3e-3, common_settle=5e-9))
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.05)


def test_levels_in_either_order():
    forward = offset_fit.measure(offset_records(offset=-2e-3))
    backward = offset_fit.measure(offset_records(offset=-2e-3, levels=(0.05, 0.0)))
    assert forward["offset_mv"] == pytest.approx(-2.0, abs=0.02)
    assert backward == pytest.approx(forward)


# RECORDS IT MUST REFUSE
def test_swapped_rings():
    records = offset_records(offset=3e-3)
    for record in records:
        for stage in range(15):
            record[f"rp{stage}"], record[f"rn{stage}"] = record[f"rn{stage}"], record[f"rp{stage}"]
    with pytest.raises(RecordError, match="not positive"):
        offset_fit.measure(records)


def test_level_too_short():
    with pytest.raises(RecordError, match="settled input levels"):
        offset_fit.measure([level_record(0.0), level_record(0.05, dwell=30e-9)])


def test_one_level_only():
    with pytest.raises(RecordError, match="records"):
        offset_fit.measure([level_record(0.0)])


def test_same_level_twice():
    with pytest.raises(RecordError, match="same input level"):
        offset_fit.measure([level_record(0.0), level_record(0.0)])


def test_missing_record(tmp_path):
    level_path = tmp_path / "offset_0.dat"
    level_path.write_text("time vstep\n0 0\n")
    with pytest.raises(RecordError):
        offset_fit.measure([read_record(str(tmp_path / name)) for name in offset_fit.RECORDS])
