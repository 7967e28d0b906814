import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/megring_decode.sv", "rtl/megring_ringphase.sv", "rtl/megring_sinc2.sv", "rtl/megring_dsp.sv",
           "model/megring_model.sv", "benches/model_tb.sv"]
SINC2_SQUARES = 2 * sum(k * k for k in range(1, 32)) + 32 * 32    # sum of the filter's taps squared
TYPICAL = {"idle_p_hz": 100e6, "idle_n_hz": 100e6, "gain_p_hz_v": 70e6, "gain_n_hz_v": -70e6}

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_tb"] + [str(ROOT / path) for path in SOURCES],
                   check=True)
    return image


def convert(testbench, tmp_path, parameters, words=300, offset=0.0, amplitude=0.0, seed=3, text=None):
    path = tmp_path / "model.params"
    path.write_text(text if text is not None else
                    "# written by the test\n" + "".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))
    output = tmp_path / "words.txt"
    result = subprocess.run(["vvp", "-n", str(testbench), f"+megring_params={path}", f"+megring_words={output}",
                             f"+megring_count={words}", f"+megring_offset_v={offset}",
                             f"+megring_amplitude_v={amplitude}", f"+megring_seed={seed}"],
                            capture_output=True, text=True)
    return result, (np.loadtxt(output) if result.returncode == 0 else None)


# MEAN STEP
def test_dc_input_gives_the_known_word(testbench, tmp_path):
    _, words = convert(testbench, tmp_path, TYPICAL, words=64, offset=0.05)
    # 30 states x 7 MHz / 50 MHz, times the sinc2 gain of 1024
    assert words.mean() == pytest.approx(4.2 * 1024, abs=1.0)


def test_dc_word_catches_factor_two_and_swapped_rings(testbench, tmp_path):
    doubled = dict(TYPICAL, gain_p_hz_v=140e6, gain_n_hz_v=-140e6)
    assert convert(testbench, tmp_path, doubled, words=64, offset=0.05)[1].mean() == pytest.approx(8.4 * 1024, abs=1.0)
    swapped = dict(TYPICAL, gain_p_hz_v=-70e6, gain_n_hz_v=70e6)
    assert convert(testbench, tmp_path, swapped, words=64, offset=0.05)[1].mean() == pytest.approx(-4.2 * 1024, abs=1.0)


def test_cubic_terms_reach_the_word(testbench, tmp_path):
    curved = dict(TYPICAL, curve2_p_hz_v2=2e8, curve3_p_hz_v3=-4e9)
    # 0.05^2 x 200 MHz/V^2 - 0.05^3 x 4 GHz/V^3 = 0 Hz, so only the quadratic at -0.05 V remains
    assert convert(testbench, tmp_path, curved, words=64, offset=0.05)[1].mean() == pytest.approx(4.2 * 1024, abs=1.0)
    low = convert(testbench, tmp_path, curved, words=64, offset=-0.05)[1].mean()
    assert low == pytest.approx(-1024 * 30 * (3.5e6 - 0.5e6 - 0.5e6 + 3.5e6) / 50e6, abs=1.0)


# NOISE TERMS
def test_jitter_sets_the_word_spread(testbench, tmp_path):
    # one state rms a clock in each ring: 30 f sqrt(kappa2 T) = 1
    kappa2 = (1.0 / (30 * 100e6)) ** 2 / 20e-9
    _, words = convert(testbench, tmp_path, dict(TYPICAL, kappa2_p_s=kappa2, kappa2_n_s=kappa2), words=600)
    assert words.std() == pytest.approx(math.sqrt(2 * SINC2_SQUARES), rel=0.1)


def test_front_end_white_noise_sets_the_word_spread(testbench, tmp_path):
    # held a clock, the step then carries (30 x 140 MHz/V x 20 ns)^2 S / (2 T) = 1 state^2 at low frequency
    density = 2 * 20e-9 / (30 * 140e6 * 20e-9) ** 2
    _, words = convert(testbench, tmp_path, dict(TYPICAL, white_v2_hz=density), words=600)
    assert words.std() == pytest.approx(math.sqrt(SINC2_SQUARES), rel=0.12)


def test_front_end_flicker_reaches_the_band(testbench, tmp_path):
    flicker = 2e-8
    _, words = convert(testbench, tmp_path, dict(TYPICAL, flicker_v2=flicker), words=1024)
    power = np.abs(np.fft.rfft(words / 1024)) ** 2
    measured = np.sum(power[1:256]) * 2 / len(words) ** 2
    expected = model_fit.inband_step_noise(lambda f: (30 * 140e6 * 20e-9) ** 2 * flicker / f, words=1024, band_bins=255)
    assert measured == pytest.approx(expected, rel=0.35)


def test_noise_free_words_hold_still(testbench, tmp_path):
    _, words = convert(testbench, tmp_path, TYPICAL, words=64, offset=0.0123)
    assert words.std() < 2.0


# PARAMETER FILE
def test_comments_are_skipped_and_bad_files_stop_the_run(testbench, tmp_path):
    good = "# first\n# second line\nidle_p_hz 1e8\nidle_n_hz 1e8\n"
    assert convert(testbench, tmp_path, {}, words=4, offset=0.01, text=good)[0].returncode == 0
    for text in ("idle_p_hz 1e8\nbogus_hz 3\n", "idle_p_hz\n", "idle_p_hz fast\n"):
        result, _ = convert(testbench, tmp_path, {}, words=4, text=text)
        assert result.returncode != 0
        assert "megring_model" in result.stdout + result.stderr


def test_rail_table_takes_over_beyond_the_cubic(testbench, tmp_path):
    # The table is shifted by -0.5 MHz on ring P and +0.5 MHz on ring N to meet the cubic at +0.1 V
    table = "".join(f"rail_vd_v {vd}\nrail_p_hz {p}\nrail_n_hz {n}\n"
                    for vd, p, n in ((-0.7, 60e6, 140e6), (0.1, 107.5e6, 92.5e6), (0.5, 140e6, 60e6)))
    text = "".join(f"{name} {value}\n" for name, value in TYPICAL.items()) + table
    _, words = convert(testbench, tmp_path, {}, words=16, offset=0.3, text=text)
    # halfway along the upper segment at +0.3 V
    ring_p, ring_n = 123.75e6 - 0.5e6, 76.25e6 + 0.5e6
    assert words.mean() == pytest.approx(1024 * 30 * (ring_p - ring_n) / 50e6, abs=1.0)
    result, _ = convert(testbench, tmp_path, {}, words=4, text=text + "rail_vd_v 0.6\n")
    assert result.returncode != 0 and "rail table" in result.stdout


def test_rings_frozen_in_one_counters_range_turn_valid(testbench, tmp_path):
    # Both rings at exactly twice the clock keep the state they park in, 15, where the decoder cannot learn
    # the offset between its counters, but every phase comes through counter A.
    result, words = convert(testbench, tmp_path, {"idle_p_hz": 100e6, "idle_n_hz": 100e6}, words=4)
    assert result.returncode == 0
    assert np.all(words == 0)


def test_missing_parameter_file_stops_the_run(testbench, tmp_path):
    result = subprocess.run(["vvp", "-n", str(testbench), f"+megring_params={tmp_path / 'none.params'}",
                             f"+megring_words={tmp_path / 'words.txt'}", "+megring_count=4"],
                            capture_output=True, text=True)
    assert result.returncode != 0
