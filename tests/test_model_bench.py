import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402
from ringmeas import RecordError  # noqa: E402

FREQUENCY = np.logspace(1, 8, 71)
GAIN = 1.6                              # relative frequency difference per volt at the probe output
PROBES = {"fallp": 80e-6, "risep": 70e-6, "falln": 80e-6, "risen": 70e-6, "ringp": 98e-6, "ringn": 98e-6}
DEVICES = ["xvi.xm1", "xvi.xm2", "xvi.xm3", "xvi.xm4", "xvi.xr1", "xvi.xr2", "xvi.xr3",
           "xmirp.xm1", "xmirp.xr1", "xmirp.xm2", "xmirn.xm1", "xmirn.xr1", "xmirn.xm2",
           "xrbp.xmd0", "xrbp.xmm0", "xrbp.xmp0", "xrbn.xmd0", "xrbn.xmm0", "xrbn.xmp0",
           "xbias.xm1", "riref", "xfallp.xmsn", "xrisep.xmsp", "xfalln.xmsn", "xrisen.xmsp"]


def vector_name(path):
    if "." not in path:
        return f"onoise_{path}"
    model = "nr1" if path.split(".")[-1].startswith("xr") else "nsg13_lv_nmos"
    return f"onoise_n.{path}.{model}"


def noise_raw(densities):
    """A noise record in which each named device has the given output density, the rest a trace."""
    raw = {"frequency": FREQUENCY}
    total = np.zeros_like(FREQUENCY)
    for path in DEVICES:
        density = densities.get(path, np.full_like(FREQUENCY, 1e-15))
        raw[vector_name(path)] = density
        total += density ** 2
    raw["onoise_spectrum"] = np.sqrt(total)
    raw["inoise_spectrum"] = raw["onoise_spectrum"] / GAIN
    return raw


def transresistance(current, other):
    return 1.0 / (current ** 2 * (1.0 / current + 1.0 / other))


def test_front_end_terms_are_referred_to_the_input():
    white, flicker = 12e-9 ** 2, 4e-10
    density = GAIN * np.sqrt(white + flicker / FREQUENCY)
    terms, _, gain = model_bench.noise_terms(noise_raw({"xvi.xr1": density}), PROBES)
    assert gain == pytest.approx(GAIN)
    assert terms["degeneration"][0] == pytest.approx(white, rel=1e-6)
    assert terms["degeneration"][1] == pytest.approx(flicker, rel=1e-6)
    assert terms["tails"][0] < 1e-6 * white


def test_front_end_term_catches_factor_two():
    density = GAIN * np.full_like(FREQUENCY, 24e-9)
    terms, _, _ = model_bench.noise_terms(noise_raw({"xmirp.xm1": density}), PROBES)
    assert math.sqrt(terms["mirror_if"][0]) == pytest.approx(24e-9, rel=1e-6)


def test_kappa2_from_the_edge_probes():
    # fall probe of ring P carries 4e-24 A^2/Hz, its rise probe 9e-24 A^2/Hz
    fall = np.full_like(FREQUENCY, math.sqrt(4e-24)) * transresistance(80e-6, 70e-6)
    rise = np.full_like(FREQUENCY, math.sqrt(9e-24)) * transresistance(70e-6, 80e-6)
    _, kappa, _ = model_bench.noise_terms(noise_raw({"xfallp.xmsn": fall, "xrisep.xmsp": rise}), PROBES)
    assert kappa["p"] == pytest.approx(model_fit.kappa2((4e-24, 9e-24), (80e-6, 70e-6)), rel=1e-6)
    assert kappa["n"] < 1e-3 * kappa["p"]


def test_missing_rppd_noise_stops_the_bench():
    raw = noise_raw({})
    raw["onoise_n.xvi.xr1.nr1"] = np.zeros_like(FREQUENCY)
    raw["onoise_spectrum"] = np.sqrt(sum(raw[vector_name(path)] ** 2 for path in DEVICES))
    raw["inoise_spectrum"] = raw["onoise_spectrum"] / GAIN
    with pytest.raises(RecordError):
        model_bench.noise_terms(raw, PROBES)


def test_probe_currents_parse_and_fail():
    log = "\n".join(f"probe {name} {value:.6e}" for name, value in PROBES.items())
    assert model_bench.probe_currents(log) == pytest.approx(PROBES)
    with pytest.raises(RecordError):
        model_bench.probe_currents(log.replace("probe ringn", "probe other"))
    with pytest.raises(RecordError):
        model_bench.probe_currents(log.replace("8.000000e-05", "nan", 1))
    with pytest.raises(RecordError):
        model_bench.probe_currents(log.replace("probe fallp 8.000000e-05", "probe fallp -8.000000e-05"))


def test_no_fit_point_lands_on_an_agreement_level():
    start, stop, step = model_bench.SWEEP_V
    sweep = np.arange(start, stop + 0.5 * step, step) - 0.7
    assert len(sweep) == 26
    assert np.all(model_fit.clear_of_checks(sweep))
    assert np.all(model_fit.clear_of_checks(model_bench.RING_LEVELS_VD))


def test_agreement_decks_run_each_level_from_its_operating_point(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    decks = [model_bench.agreement_deck(vd, index) for index, vd in enumerate(model_bench.CHECK_VD)]
    levels = [line.split()[-1] for deck in decks for line in deck.splitlines() if line.startswith("vinsrc vinsrc 0")]
    assert [float(level) for level in levels] == pytest.approx([0.61, 0.7, 0.79])
    assert all(deck.count(f"tran {model_bench.MAX_STEP} 80n") == 1 for deck in decks)
    assert all(f"model_agreement_{index}.dat" in deck for index, deck in enumerate(decks))


def test_ring_decks_hold_one_level_each(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    decks = [model_bench.rings_deck(50e-6 + index * 1e-6, 70e-6 - index * 1e-6, dwell, index)
             for index, dwell in enumerate((80.0, 130.0))]
    assert "isinkp sinkp 0 5.000000e-05" in decks[0] and "isinkn sinkn 0 6.900000e-05" in decks[1]
    assert f"tran {model_bench.MAX_STEP} 130n" in decks[1] and "model_rings_1.dat" in decks[1]
    assert all(deck.count("\ntran ") == 1 for deck in decks)
    # the tails' gates load vbn as in the converter, while the pair's drains stay off the rings
    tails = [line for line in decks[0].splitlines() if line.startswith("xvi ")]
    assert len(tails) == 1 and tails[0].split()[3] == "vbn" and "xp" not in tails[0].split()


def test_parameter_file_names_its_generator(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    cubics = {"p": ((93e6, 65e6, -1e7, 2e6), 0.0), "n": ((93e6, -69e6, -1e7, -3e6), 0.0)}
    table = (np.array([-0.7, -0.1, 0.1, 0.5]), {"p": np.array([60e6, 86e6, 100e6, 130e6]),
                                                  "n": np.array([140e6, 100e6, 86e6, 58e6])})
    path = tmp_path / "model.params"
    model_bench.write_parameters(str(path), cubics, {"p": 1e-15, "n": 2e-15}, 4e-15, 5e-10, table)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by scripts/model_bench.py")
    pairs = [line.split() for line in lines if not line.startswith("#")]
    values = dict(pairs)
    assert float(values["gain_n_hz_v"]) == -69e6
    assert float(values["kappa2_n_s"]) == 2e-15
    assert float(values["flicker_v2"]) == 5e-10
    assert float(values["cubic_low_v"]) == -0.1 and float(values["cubic_high_v"]) == 0.1
    assert [float(value) for name, value in pairs if name == "rail_vd_v"] == [-0.7, -0.1, 0.1, 0.5]
    assert [float(value) for name, value in pairs if name == "rail_n_hz"] == [140e6, 100e6, 86e6, 58e6]
    model_bench.write_parameters(str(path), cubics, {"p": 1e-15, "n": 2e-15}, 4e-15, 5e-10, table, quiet=True)
    values = dict(line.split() for line in path.read_text().splitlines() if not line.startswith("#"))
    assert float(values["kappa2_p_s"]) == 0.0
    assert float(values["white_v2_hz"]) == 0.0
    assert float(values["idle_p_hz"]) == 93e6


# RUNS
def test_runs_keep_to_their_jobs_and_finish_in_any_order(tmp_path):
    runs = model_bench.Runs(str(tmp_path), jobs=2)
    for index in range(4):
        runs.start(f"job{index}", [sys.executable, "-c", f"import time; time.sleep(0.2); print('done {index}')"])
        assert len(runs.processes) <= 2
    assert len(runs.waiting) == 2
    assert "done 3" in runs.finish("job3")
    for index in range(3):
        assert f"done {index}" in runs.finish(f"job{index}")
    assert set(runs.cpu) == {f"job{index}" for index in range(4)}


def test_runs_report_a_failed_or_unknown_job(tmp_path):
    runs = model_bench.Runs(str(tmp_path))
    runs.start("bad", [sys.executable, "-c", "print('error: no circuit'); raise SystemExit(3)"])
    with pytest.raises(RecordError, match="exit 3"):
        runs.finish("bad")
    with pytest.raises(RecordError, match="never started"):
        runs.finish("other")
