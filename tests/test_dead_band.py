import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
CASES = os.path.join(os.path.dirname(__file__), "cases", "lock_bands")
sys.path.insert(0, SCRIPTS)

import dead_band  # noqa: E402
import lock_bands  # noqa: E402
from ringmeas import RecordError  # noqa: E402

SUPPLY = 1.2
STEP = 20e-12
CLOCK_HZ = 50e6
PERIOD = 1.0 / CLOCK_HZ
CLOCK_DELAY = 3e-9
STOP = 560e-9
IDLE_HZ = 94.79e6
GAIN_HZ_V = 70e6
FIFTEENTHS = 28
POINT_HZ = FIFTEENTHS * CLOCK_HZ / 15
POINT_N_V = (IDLE_HZ - POINT_HZ) / GAIN_HZ_V
LEVELS_V = (-0.0229, 0.017, 0.024)
PULL_P = (8e3, 0.5, 30e3, -1.2)
PULL_N = (3e3, -2.0, 20e3, 2.4)


# SYNTHETIC RUNS
def ring_states(free_hz, pull, time, start_states=15.5):
    """The ring's phase in states at each time: the model's map from clock edge to clock edge, and a constant
    frequency within each clock."""
    ring = lock_bands.Ring((free_hz, 0.0, 0.0, 0.0), pull, CLOCK_HZ)
    edges = CLOCK_DELAY + PERIOD * np.arange(int((time[-1] - CLOCK_DELAY) / PERIOD) + 2)
    theta = [start_states / 30.0 + free_hz * CLOCK_DELAY]
    for _ in edges[1:]:
        theta.append(float(ring.advance(theta[-1], free_hz, 1)))
    theta = np.array(theta)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(edges) - 2)
    rate = np.diff(theta) / PERIOD
    before = time < edges[0]
    cycles = np.where(before, theta[0] - free_hz * (edges[0] - time), theta[index] + rate[index] * (time - edges[index]))
    return 30.0 * cycles


def taps(states, offsets_s=None, frequency_hz=IDLE_HZ):
    """Each tap's waveform, with its own delay where offsets_s gives one."""
    level = {}
    for tap in range(15):
        shifted = states - (0.0 if offsets_s is None else 30.0 * frequency_hz * offsets_s[tap])
        wave = np.sin(2.0 * np.pi * (shifted - tap - 1) / 30.0)
        level[tap] = 0.5 * SUPPLY * (1.0 + (-wave if tap % 2 else wave))
    return level


def free_of(name, vd):
    return IDLE_HZ + (GAIN_HZ_V if name == "p" else -GAIN_HZ_V) * vd


def record(vd, pulls, free=None, stop=STOP, offsets_s=None):
    time = np.arange(0.0, stop, STEP)
    result = {"time": time, "vd": np.full_like(time, vd), "supply": np.full_like(time, SUPPLY),
              "digital": np.full_like(time, SUPPLY),
              "clock": 0.5 * SUPPLY * (1.0 + np.sin(2.0 * np.pi * CLOCK_HZ * (time - CLOCK_DELAY)))}
    for name in ("p", "n"):
        free_hz = free[name] if free else free_of(name, vd)
        for tap, wave in taps(ring_states(free_hz, pulls[name], time), offsets_s, free_hz).items():
            result[f"t{name}{tap}"] = wave
    return result


def corner_runs(pulls, levels=LEVELS_V, **options):
    return [(f"run{index}", record(vd, pulls, **options)) for index, vd in enumerate(levels)]


@pytest.fixture(scope="module")
def pulled():
    return dead_band.measure(corner_runs({"p": PULL_P, "n": PULL_N}))


# KNOWN ANSWERS
def test_pull_recovered_in_the_model_convention(pulled):
    figures, pulls = pulled
    assert figures["fitted_runs_p_even"] == 1 and figures["fitted_runs_p_odd"] == 1
    assert figures["fitted_runs_n_even"] == 2 and figures["fitted_runs_n_odd"] == 1
    for name, (first_hz, first_rad, fifteenth_hz, fifteenth_rad) in (("p", PULL_P), ("n", PULL_N)):
        for group in ("even", "odd"):
            fit = pulls[name]["fits"][group]
            assert fit["pull1_hz"] == pytest.approx(first_hz, abs=300.0)
            assert fit["pull15_hz"] == pytest.approx(fifteenth_hz, rel=0.02)
            assert np.angle(np.exp(1j * (fit["pull15_rad"] - fifteenth_rad))) == pytest.approx(0.0, abs=0.03)
            assert np.angle(np.exp(1j * (fit["pull1_rad"] - first_rad))) == pytest.approx(0.0, abs=0.1)
            assert figures[f"fit_residual_{name}_{group}_khz"] < 0.5


def test_far_ring_left_out(pulled):
    figures, _ = pulled
    assert figures["run1_p_clock_fifteenths"] == 29
    assert abs(figures["run1_p_offset_khz"]) > 500


def test_point_between_the_runs(pulled):
    figures, _ = pulled
    assert figures["point_n_mv"] == pytest.approx(1e3 * POINT_N_V, abs=2e-3)
    assert figures["point_n_clock_fifteenths"] == FIFTEENTHS
    assert "point_p_mv" not in figures


def test_tap_delays_do_not_read_as_pull():
    delays = 3e-12 * np.sin(np.arange(15) * 2.1)
    _, pulls = dead_band.measure(corner_runs({"p": PULL_P, "n": PULL_N}, offsets_s=delays))
    assert pulls["p"]["fits"]["even"]["pull15_hz"] == pytest.approx(PULL_P[2], rel=0.03)
    assert pulls["n"]["fits"]["odd"]["pull15_hz"] == pytest.approx(PULL_N[2], rel=0.03)


def test_tap_zero_late_past_tap_one():
    """The counters' load on tap 0 at ss_cold puts its edges just after tap 1's."""
    delays = np.zeros(15)
    delays[0] = 1.1 / (30.0 * IDLE_HZ)
    _, pulls = dead_band.measure(corner_runs({"p": PULL_P, "n": PULL_N}, offsets_s=delays))
    assert pulls["p"]["fits"]["even"]["pull15_hz"] == pytest.approx(PULL_P[2], rel=0.03)


def test_larger_parity_goes_to_the_model():
    weak = (PULL_P[0], PULL_P[1], 0.3 * PULL_P[2], PULL_P[3])
    runs = [("even", record(LEVELS_V[0], {"p": PULL_P, "n": PULL_N})),
            ("odd", record(LEVELS_V[2], {"p": weak, "n": PULL_N}))]
    figures, pulls = dead_band.measure(runs)
    assert pulls["p"]["parity"] == "even"
    assert pulls["p"]["pull15_hz"] == pytest.approx(PULL_P[2], rel=0.02)
    assert pulls["p"]["fits"]["odd"]["pull15_hz"] == pytest.approx(0.3 * PULL_P[2], rel=0.05)
    assert figures["pull15_p_even_k"] == 1.0


def test_free_rings_read_no_pull():
    _, pulls = dead_band.measure(corner_runs({"p": (0.0,) * 4, "n": (0.0,) * 4}))
    for name in ("p", "n"):
        for fit in pulls[name]["fits"].values():
            assert fit["pull15_hz"] < 200.0
            assert fit["pull1_hz"] < 200.0


def test_locked_run_is_left_out():
    runs = corner_runs({"p": PULL_P, "n": PULL_N}) + [("locked", record(POINT_N_V, {"p": PULL_P, "n": PULL_N}))]
    figures, _ = dead_band.measure(runs)
    assert figures["fitted_runs_n_even"] == 2
    assert abs(figures["run3_n_slip_periods"]) < dead_band.LEAST_SLIP


def test_no_slipping_run_fails():
    with pytest.raises(RecordError, match="slowly"):
        dead_band.measure([("locked", record(POINT_N_V, {"p": PULL_P, "n": PULL_N}))])


def test_hold_reads_lock_and_slip():
    locked = record(POINT_N_V, {"p": PULL_P, "n": PULL_P}, free={"p": POINT_HZ + 10e3, "n": POINT_HZ + 40e3},
                    stop=4e-6)
    figures = dead_band.hold([("hold", locked)])
    assert figures["hold_p_clock_fifteenths"] == FIFTEENTHS
    assert abs(figures["hold_p_offset_hz"]) < 200.0
    assert abs(figures["hold_p_slip_periods"]) < 0.05
    assert figures["hold_n_offset_hz"] > 20e3
    assert figures["hold_n_slip_periods"] > 0.3


def test_levels_from_the_model_tuning():
    parameters = os.path.join(CASES, "linear.params")
    figures = dead_band.levels(parameters)
    cubics = lock_bands.read_tuning(parameters)
    for name in ("p", "n"):
        ring = lock_bands.Ring(cubics[name], (0.0,) * 4)
        offset, fifteenths = dead_band.offsets(ring, np.array([figures["level_low_v"], figures["level_high_v"]]),
                                               PERIOD)
        assert np.all((100e3 < np.abs(offset)) & (np.abs(offset) < 450e3))
        assert fifteenths[0] % 2 != fifteenths[1] % 2
    point = figures["point_v"]
    assert abs(point) < 0.025
    near = min((figures["level_low_v"], figures["level_high_v"]), key=lambda level: abs(level - point))
    assert figures["bracket_v"] - point == pytest.approx(point - near)


def test_each_ring_gets_its_own_level_where_none_holds_both():
    parameters = os.path.join(os.path.dirname(__file__), "cases", "dead_band", "midway.params")
    figures = dead_band.levels(parameters)
    assert figures["level_miss_khz"] == 0.0
    cubics = lock_bands.read_tuning(parameters)
    found = []
    for name in ("p", "n"):
        ring = lock_bands.Ring(cubics[name], (0.0,) * 4)
        offset, _ = dead_band.offsets(ring, np.array([figures["level_low_v"], figures["level_high_v"]]), PERIOD)
        found.append(np.min(np.abs(np.abs(offset) - dead_band.AIM_HZ)))
    assert max(found) < 5e3
    assert figures["level_low_v"] < 0 < figures["level_high_v"]


# PULL FILE
def test_pull_file_reads_back(pulled, tmp_path):
    _, pulls = pulled
    path = tmp_path / "pull.params"
    dead_band.write_pull(str(path), [("tt", pulls), ("ss_cold", pulls)])
    text = path.read_text().splitlines()
    assert text[0].startswith("# Generated by make dead-band")
    back = lock_bands.read_pull(str(path), "ss_cold")
    assert back["p"][2] == pytest.approx(pulls["p"]["pull15_hz"], rel=1e-6)
    assert back["n"][3] == pytest.approx(pulls["n"]["pull15_rad"], abs=1e-6)


# BAD INPUT
def write(data, path):
    names = list(data)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")


def run_script(*arguments):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "dead_band.py")] + [str(each) for each in arguments],
                          capture_output=True, text=True)


def test_missing_records_fail(tmp_path):
    with pytest.raises(RecordError):
        dead_band.records(str(tmp_path))
    assert run_script(tmp_path).returncode != 0


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "run" / "dead_band.dat"
    write(record(LEVELS_V[0], {"p": PULL_P, "n": PULL_N}, stop=100e-9), str(path))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0 and "error" in result.stderr


def test_two_wavefronts_fail():
    data = record(LEVELS_V[0], {"p": PULL_P, "n": PULL_N})
    data["tp7"] = data["tp7"][::-1].copy()
    with pytest.raises(RecordError, match="out of order"):
        dead_band.measure([("run", data)])


def test_command_line_writes_the_pull_file(tmp_path):
    for name, data in corner_runs({"p": PULL_P, "n": PULL_N}):
        write(data, str(tmp_path / "tt" / name / "dead_band.dat"))
    output = tmp_path / "pull.params"
    result = run_script("--pull", output, f"tt={tmp_path / 'tt'}")
    assert result.returncode == 0, result.stderr
    assert lock_bands.read_pull(str(output), "tt")["p"][2] == pytest.approx(PULL_P[2], rel=0.02)
    result = run_script("--pull", output, str(tmp_path / "tt"))
    assert result.returncode != 0 and "CORNER=FOLDER" in result.stderr
