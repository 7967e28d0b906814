import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)

import dead_band  # noqa: E402
from ringmeas import RecordError, line_fit  # noqa: E402

SUPPLY = 1.2
STEP = 20e-12
DWELL = 66e-9
START = 45e-9
LEVEL_V = 1e-4
CLOCK_HZ = 49.99e6      # off 50 MHz, so the target must come from the record
TARGET_HZ = 2 * CLOCK_HZ


# SYNTHETIC CHUNKS
def chunk(ring, levels, line, clock_delay, pull_hz=0.0, harmonic=1, lock_hz=0.0, ratio=2.0, dwell=DWELL):
    """One run of the sweep: the ring's taps, the clock and the stepped vd.

    line(vd) is the free-running frequency. Within lock_hz of twice the clock the ring runs at exactly twice
    the clock, and pull_hz adds -pull_hz sin(harmonic x phase to ratio x the clock).
    """
    edges = START + dwell * np.arange(1, len(levels))
    time = np.arange(0.0, START + dwell * len(levels), STEP)
    vd = np.asarray(levels)[np.searchsorted(edges, time, side="right")]
    free = line(vd)
    locked = np.abs(free - TARGET_HZ) < lock_hz
    cycles = np.zeros_like(time)
    for index in range(1, len(time)):
        reference = ratio * CLOCK_HZ * (time[index - 1] - clock_delay)
        frequency = TARGET_HZ if locked[index - 1] else free[index - 1]
        frequency -= pull_hz * np.sin(2.0 * np.pi * harmonic * (cycles[index - 1] - reference))
        cycles[index] = cycles[index - 1] + frequency * STEP
    record = {"time": time, "vstep": vd, "vd": vd, "supply": np.full_like(time, SUPPLY),
              "clock": 0.5 * SUPPLY * (1.0 + np.sin(2.0 * np.pi * CLOCK_HZ * (time - clock_delay)))}
    for stage in range(15):
        shift = stage / 30.0 + 0.5 * (stage % 2)
        record[f"t{ring}{stage}"] = 0.5 * SUPPLY * (1.0 + np.sin(2.0 * np.pi * (cycles - shift)))
    return record


def sweep(ring, centre, line, per_chunk=5, **pull):
    offsets = LEVEL_V * np.arange(-2 * per_chunk, 2 * per_chunk)
    return [chunk(ring, centre + offsets[part * per_chunk:(part + 1) * per_chunk], line, 3e-9 + 2.5e-9 * part, **pull)
            for part in range(4)]


def straight(centre, slope):
    return lambda vd: TARGET_HZ + slope * (vd - centre)


CENTRE_P = 0.0993
CENTRE_N = -0.0977
SLOPE_P = 66.2e6
SLOPE_N = -68.2e6
LOCK_HZ = 15e3          # levels within +-0.2 mV of ring P's centre lock, five of them
PULL_HZ = 4e3


@pytest.fixture(scope="module")
def figures():
    records = sweep("p", CENTRE_P, straight(CENTRE_P, SLOPE_P), lock_hz=LOCK_HZ)
    records += sweep("n", CENTRE_N, straight(CENTRE_N, SLOPE_N), pull_hz=PULL_HZ)
    return dead_band.measure(records)


def expected_deviation(centre, slope):
    vd = centre + LEVEL_V * np.arange(-10, 10)
    frequency = straight(centre, slope)(vd)
    frequency = np.where(np.abs(frequency - TARGET_HZ) < LOCK_HZ, TARGET_HZ, frequency)
    fitted, _, worst = line_fit(vd, frequency)
    return abs(worst), fitted


# KNOWN ANSWERS
def test_clock_period_from_the_record(figures):
    assert figures["clock_period_ns"] == pytest.approx(1e9 / CLOCK_HZ, rel=1e-7)


def test_plateau_of_ring_p(figures):
    assert figures["levels_p"] == 20
    assert figures["twice_clock_levels_p"] == 5
    assert figures["plateau_levels_p"] == 5
    worst, slope = expected_deviation(CENTRE_P, SLOPE_P)
    assert figures["deviation_p_khz"] == pytest.approx(worst / 1e3, abs=0.2)
    assert figures["deviation_p_mv"] == pytest.approx(1e3 * worst / slope, abs=0.005)
    assert figures["slope_p_mhz_per_v"] == pytest.approx(slope / 1e6, rel=2e-3)


def test_ring_n_free_running_with_pull(figures):
    assert figures["levels_n"] == 20
    assert figures["slope_n_mhz_per_v"] == pytest.approx(SLOPE_N / 1e6, rel=5e-2)
    assert figures["crossing_n_mv"] == pytest.approx(1e3 * CENTRE_N, abs=0.02)
    assert figures["twice_clock_levels_n"] <= 1
    assert figures["plateau_levels_n"] <= 1
    assert figures["pull_1_n_khz"] == pytest.approx(PULL_HZ / 1e3, rel=0.1)
    assert figures["pull_15_n_khz"] < 0.1 * PULL_HZ / 1e3
    assert figures["half_lock_range_n_khz"] == pytest.approx(PULL_HZ / 1e3, rel=0.1)
    assert figures["lock_band_n_mv"] == pytest.approx(2e3 * PULL_HZ / abs(SLOPE_N), rel=0.1)
    assert figures["fit_slope_n_mhz_per_v"] == pytest.approx(SLOPE_N / 1e6, rel=1e-2)
    assert figures["fit_residual_n_khz"] < 0.1
    assert 0.5 * PULL_HZ < 1e3 * figures["deviation_n_khz"] < 1.5 * PULL_HZ


def test_pull_at_the_stage_harmonic():
    tap_hz = 30e3
    records = sweep("p", CENTRE_P, straight(CENTRE_P, SLOPE_P), pull_hz=tap_hz, harmonic=15)
    records += sweep("n", CENTRE_N, straight(CENTRE_N, SLOPE_N))
    figures = dead_band.measure(records)
    assert figures["pull_15_p_khz"] == pytest.approx(tap_hz / 1e3, rel=0.1)
    assert figures["pull_1_p_khz"] < 0.1 * tap_hz / 1e3
    assert figures["half_lock_range_p_khz"] == pytest.approx(tap_hz / 1e3, rel=0.1)
    assert figures["lock_band_p_mv"] == pytest.approx(2e3 * tap_hz / SLOPE_P, rel=0.1)
    assert figures["fit_crossing_p_mv"] == pytest.approx(1e3 * CENTRE_P, abs=0.02)
    assert figures["fit_residual_p_khz"] < 0.1 * tap_hz / 1e3


def test_plain_line_reads_no_lock():
    records = sweep("p", CENTRE_P, straight(CENTRE_P, SLOPE_P))
    records += sweep("n", CENTRE_N, straight(CENTRE_N, SLOPE_N))
    figures = dead_band.measure(records)
    for ring in ("p", "n"):
        assert figures[f"deviation_{ring}_khz"] < 0.1
        assert figures[f"half_lock_range_{ring}_khz"] < 0.1
        assert figures[f"plateau_levels_{ring}"] <= 1
    assert figures["crossing_p_mv"] == pytest.approx(1e3 * CENTRE_P, abs=0.005)


def test_centres_from_one_level():
    offset_p = 0.5e-3
    records = [chunk("p", [CENTRE_P], straight(CENTRE_P + offset_p, SLOPE_P), 3e-9),
               chunk("n", [CENTRE_N], straight(CENTRE_N, SLOPE_N), 3e-9)]
    found = dead_band.centres(records)
    assert found["centre_p"] == pytest.approx(CENTRE_P + offset_p, abs=5e-6)
    assert found["centre_n"] == pytest.approx(CENTRE_N, abs=5e-6)


def test_level_table():
    records = sweep("p", CENTRE_P, straight(CENTRE_P, SLOPE_P), per_chunk=2)
    records += sweep("n", CENTRE_N, straight(CENTRE_N, SLOPE_N), per_chunk=2)
    rows = dead_band.table(records).splitlines()[2:]
    assert len(rows) == 16
    centre = [row for row in rows if f"| {1e3 * CENTRE_N:.4f} |" in row]
    assert len(centre) == 1 and centre[0].startswith("| N |")
    assert abs(float(centre[0].split("|")[5])) < 0.2


def test_stage_slip_away_from_twice_the_clock():
    ratio = 29.0 / 15.0
    offset_hz = 250e3
    record = chunk("p", [0.0579], lambda vd: ratio * CLOCK_HZ + offset_hz + 0.0 * vd, 8e-9,
                   pull_hz=30e3, harmonic=15, ratio=ratio, dwell=355e-9)
    figures = dead_band.stage_slip(record)
    assert figures["slip_pull_khz"] == pytest.approx(30.0, rel=0.15)
    assert figures["slip_frequency_mhz"] == pytest.approx((ratio * CLOCK_HZ + offset_hz) / 1e6, abs=0.01)
    assert figures["slip_stage_cycles"] == pytest.approx(15 * offset_hz * 350e-9, rel=0.15)
    free = chunk("p", [0.0579], lambda vd: ratio * CLOCK_HZ + offset_hz + 0.0 * vd, 8e-9, ratio=ratio, dwell=355e-9)
    assert dead_band.stage_slip(free)["slip_pull_khz"] < 1.0


# BAD INPUT
def write(record, path):
    names = list(record)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    np.savetxt(path, np.column_stack([record[name] for name in names]), header=" ".join(names), comments="")


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "dead_band.py"), str(folder)],
                          capture_output=True, text=True)


def test_missing_records_fail(tmp_path):
    with pytest.raises(RecordError):
        dead_band.records(str(tmp_path))
    assert run_script(tmp_path).returncode != 0


def test_garbled_record_fails(tmp_path):
    record = chunk("p", CENTRE_P + LEVEL_V * np.arange(5), straight(CENTRE_P, SLOPE_P), 3e-9)
    path = tmp_path / "chunk" / "dead_band.dat"
    write(record, str(path))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        dead_band.records(str(tmp_path))
    result = run_script(tmp_path)
    assert result.returncode != 0 and "error" in result.stderr


def test_one_ring_missing_fails():
    records = sweep("p", CENTRE_P, straight(CENTRE_P, SLOPE_P))
    with pytest.raises(RecordError):
        dead_band.measure(records)


def test_record_without_taps_fails():
    record = chunk("p", CENTRE_P + LEVEL_V * np.arange(5), straight(CENTRE_P, SLOPE_P), 3e-9)
    del record["tp7"]
    with pytest.raises(RecordError):
        dead_band.measure([record])
