import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lock_bands  # noqa: E402
from ringmeas import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "lock_bands"
LINEAR = str(CASES / "linear.params")
PULL = str(CASES / "pull.params")
GAIN_HZ_V = 70e6
STEP_V = 0.05e-3
FIFTEENTHS = Fraction(1, 15)


def bands(corner, largest=15, step=STEP_V):
    return lock_bands.all_bands(lock_bands.read_tuning(LINEAR), lock_bands.read_pull(PULL, corner), step, largest)


def ring(corner, name):
    return lock_bands.Ring(lock_bands.read_tuning(LINEAR)[name], lock_bands.read_pull(PULL, corner)[name])


# KNOWN ANSWERS
@pytest.fixture(scope="module")
def fifteenth():
    return bands("tt")


def test_fifteenth_harmonic_band_is_twice_the_pull(fifteenth):
    """With the fifteenth harmonic alone the pull's phase obeys Adler's map exactly, so each k/15 band spans
    twice the pull in frequency."""
    for name, pull_hz in (("p", 20e3), ("n", 10e3)):
        main = [row for row in fifteenth if row["ring"] == name and (row["ratio"] / FIFTEENTHS).denominator == 1]
        assert len(main) == 4
        for row in main:
            assert row["width_v"] == pytest.approx(2.0 * pull_hz / GAIN_HZ_V, rel=1e-4)
            centre = (row["ratio"] * lock_bands.CLOCK_HZ - 94.79e6) / (GAIN_HZ_V if name == "p" else -GAIN_HZ_V)
            assert 0.5 * (row["lower_v"] + row["upper_v"]) == pytest.approx(centre, abs=1e-8)


def test_widest_band_is_reported(fifteenth):
    figures = lock_bands.widest(fifteenth)
    assert figures["dead_band_mv"] == pytest.approx(2e3 * 20e3 / GAIN_HZ_V, rel=1e-4)
    assert figures["dead_band_clock_fifteenths"] in (27, 28, 29, 30)


def test_first_harmonic_locks_at_twice_the_clock():
    rows = bands("first")
    wide = [row for row in rows if row["width_v"] > 1e-7]
    assert len(wide) == 1
    assert wide[0]["ring"] == "p" and wide[0]["ratio"] == 2
    assert wide[0]["width_v"] == pytest.approx(2.0 * 10e3 / GAIN_HZ_V, rel=1e-4)


def test_no_pull_no_band():
    figures = lock_bands.widest(bands("none"))
    assert figures["dead_band_mv"] < 1e-9


def test_fine_step_finds_the_same_band():
    coarse = lock_bands.widest(bands("both", step=0.02e-3))
    fine = lock_bands.widest(bands("both", step=0.01e-3))
    assert coarse["dead_band_mv"] == pytest.approx(fine["dead_band_mv"], rel=1e-6)
    assert coarse["dead_band_mv"] > 2e3 * 25e3 / GAIN_HZ_V


@pytest.mark.parametrize("side", [-1.0, 1.0])
def test_edges_agree_with_a_long_iteration(side):
    """Just inside an edge every start phase ends on the band's ratio, and just outside none stays on it."""
    rows = [row for row in bands("both") if row["ring"] == "p" and row["ratio"] == Fraction(28, 15)]
    assert len(rows) == 1
    row = rows[0]
    pulled = ring("both", "p")
    edge = row["upper_v"] if side > 0 else row["lower_v"]
    margin = 0.02 * row["width_v"]
    start = np.linspace(0.0, 1.0, 16, endpoint=False)
    clocks = 20000
    for vd, inside in ((edge - side * margin, True), (edge + side * margin, False)):
        frequency = pulled.frequency(vd)
        theta = pulled.advance(start, frequency, 2000)
        end = pulled.advance(theta, frequency, clocks)
        slip = 15.0 * (end - theta) - 28.0 * clocks
        if inside:
            assert np.all(np.abs(slip) < 1.0)
        else:
            assert np.all(np.abs(slip) > 1.0)


def test_map_that_folds_fails():
    with pytest.raises(RecordError):
        lock_bands.Ring((94.79e6, 70e6, 0.0, 0.0), (0.0, 0.0, 600e3, 0.0))


# THE MODEL'S OWN EQUATION
def test_script_follows_the_model(tmp_path):
    """The model in Icarus, with the pull of one block, gives clock by clock the phases that the script's map
    gives from the same start."""
    parameters = tmp_path / "model.params"
    parameters.write_text(Path(LINEAR).read_text() + "\n".join(lock_bands.pull_lines(PULL, "both")) + "\n")
    image = tmp_path / "pull_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "pull_tb",
                    str(ROOT / "model" / "megring_model.sv"), str(CASES / "pull_tb.sv")], check=True)
    vd = 0.0195
    result = subprocess.run(["vvp", "-n", str(image), f"+megring_params={parameters}", f"+vd={vd}", "+clocks=300"],
                            capture_output=True, text=True, check=True)
    phases = np.array([[float(field) for field in line.split()] for line in result.stdout.splitlines()
                       if len(line.split()) == 2])
    assert len(phases) == 300
    for column, name in enumerate(("p", "n")):
        theta = phases[3:, column] / 30.0
        pulled = ring("both", name)
        predicted = np.array([pulled.advance(value, pulled.frequency(vd), 1) for value in theta[:-1]])
        assert np.max(np.abs(predicted - theta[1:])) < 1e-9


# FILES
def test_pull_lines_name_every_term():
    lines = lock_bands.pull_lines(PULL, "tt")
    assert len(lines) == 8
    assert "pull15_p_hz 2.000000e+04" in lines


@pytest.mark.parametrize("text, message", [
    ("[tt]\npull1_p_hz 0\n", "no "),
    ("pull1_p_hz 0\n", "before the first"),
    ("[tt]\npull1_p_hz 0\npull1_p_rad 0\npull15_p_hz 0\npull15_p_rad 0\npull1_n_hz 0\npull1_n_rad 0\n"
     "pull15_n_hz 0\npull15_n_rad 0\npull2_n_hz 0\n", "unknown"),
    ("[tt]\npull1_p_hz zero\n", "not a number"),
    ("[ss_cold]\n", "no block for corner tt"),
    ("[tt]\n[tt]\n", "twice"),
])
def test_bad_pull_file_fails(tmp_path, text, message):
    path = tmp_path / "pull.params"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        lock_bands.read_pull(str(path), "tt")


def test_cubic_short_of_the_range_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(Path(LINEAR).read_text() + "cubic_low_v -0.05\n")
    with pytest.raises(RecordError, match="does not cover"):
        lock_bands.read_tuning(str(path))


def test_command_line(tmp_path):
    script = str(ROOT / "scripts" / "lock_bands.py")
    result = subprocess.run([sys.executable, script, LINEAR, PULL, "--corner", "first"], capture_output=True,
                            text=True)
    assert result.returncode == 0
    assert f"dead_band_mv = {2e3 * 10e3 / GAIN_HZ_V:.6g}" in result.stdout.splitlines()
    lines = subprocess.run([sys.executable, script, LINEAR, PULL, "--corner", "tt", "--lines"], capture_output=True,
                           text=True)
    assert lines.returncode == 0 and lines.stdout.splitlines() == lock_bands.pull_lines(PULL, "tt")
    missing = subprocess.run([sys.executable, script, LINEAR, PULL, "--corner", "ff_hot"], capture_output=True,
                             text=True, env={**os.environ, "SIGNOFF_CORNER": ""})
    assert missing.returncode != 0 and "no block" in missing.stderr
