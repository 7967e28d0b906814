import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_fit  # noqa: E402
from ringmeas import RecordError  # noqa: E402

SUPPLY = 1.2
STEP = 10e-12
WORD_HZ = 50e6 / 32


# SYNTHETIC RINGS
def stepped(levels, dwell):
    time = np.arange(0.0, len(levels) * dwell, STEP)
    index = np.minimum((time / dwell).astype(int), len(levels) - 1)
    return time, np.asarray(levels, dtype=float)[index]


def ring_nodes(record, prefix, time, frequency):
    """15 ring nodes as sines, each a stage later and inverted from the one before."""
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    for stage in range(15):
        shift = stage / 30.0 + 0.5 * (stage % 2)
        record[f"{prefix}{stage}"] = 0.5 * SUPPLY * (1.0 + np.sin(2.0 * np.pi * (phase - shift)))


def agreement_record(gain_p, gain_n, levels=(-0.09, 0.0, 0.09), idle=100e6, dwell=90e-9):
    time, vd = stepped(levels, dwell)
    record = {"time": time, "vstep": vd, "vd": vd, "vdd": np.full_like(time, SUPPLY)}
    ring_nodes(record, "rp", time, idle + gain_p * vd)
    ring_nodes(record, "rn", time, idle + gain_n * vd)
    return record


def rings_record(curve_p, curve_n, currents_p, currents_n, dwell=80e-9):
    time, current_p = stepped(currents_p, dwell)
    _, current_n = stepped(currents_n, dwell)
    record = {"time": time, "ip": current_p, "in": current_n, "vdd": np.full_like(time, SUPPLY)}
    ring_nodes(record, "rp", time, np.polyval(curve_p, current_p))
    ring_nodes(record, "rn", time, np.polyval(curve_n, current_n))
    return record


# MEAN STEP
def test_mean_step_known_answer_and_sign():
    assert model_fit.mean_step(107e6, 93e6) == pytest.approx(8.4)
    assert model_fit.mean_step(93e6, 107e6) == pytest.approx(-8.4)
    assert model_fit.mean_step(100e6, 100e6) == 0.0


def test_transistor_steps_from_crossing_times():
    steps = model_fit.transistor_steps([agreement_record(70e6, -70e6)], 45e-9)
    expected = [30 * 140e6 * vd / 50e6 for vd in (-0.09, 0.0, 0.09)]
    assert [vd for vd, _ in steps] == pytest.approx([-0.09, 0.0, 0.09])
    assert [step for _, step in steps] == pytest.approx(expected, abs=2e-4)


def test_transistor_steps_catch_factor_two_and_swapped_rings():
    doubled = model_fit.transistor_steps([agreement_record(140e6, -140e6)], 45e-9)
    assert doubled[2][1] == pytest.approx(2 * 7.56, abs=4e-4)
    swapped = model_fit.transistor_steps([agreement_record(-70e6, 70e6)], 45e-9)
    assert swapped[2][1] == pytest.approx(-7.56, abs=2e-4)


def test_transistor_steps_need_every_level():
    with pytest.raises(RecordError):
        model_fit.transistor_steps([agreement_record(70e6, -70e6, levels=(-0.09, 0.0, 0.05))], 45e-9)
    with pytest.raises(RecordError):
        model_fit.transistor_steps([agreement_record(70e6, -70e6, dwell=30e-9)], 45e-9)
    twice = agreement_record(70e6, -70e6)
    with pytest.raises(RecordError):
        model_fit.transistor_steps([twice, twice], 45e-9)


def test_transistor_steps_from_one_record_a_level():
    records = [agreement_record(70e6, -70e6, levels=(level,), dwell=80e-9) for level in (0.09, -0.09, 0.0)]
    steps = model_fit.transistor_steps(records, 45e-9)
    assert [step for _, step in steps] == pytest.approx([-7.56, 0.0, 7.56], abs=2e-4)


# AGREEMENT
def test_step_errors_pick_the_worst_in_both_orders():
    transistor = [-7.0, 0.0, 7.0]
    for model, worst in (([-7.0168, 0.0084, 7.0], 0.1), ([-7.0, 0.0084, 7.0168], 0.1)):
        errors, picked = model_fit.step_errors(model, transistor)
        assert picked == pytest.approx(worst)
        assert max(errors) == picked
    errors, picked = model_fit.step_errors([-7.0, 0.0504, 7.0], transistor)
    assert picked == pytest.approx(0.3)
    assert errors[1] == picked


def test_step_errors_reject_short_or_broken_input():
    with pytest.raises(RecordError):
        model_fit.step_errors([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(RecordError):
        model_fit.step_errors([1.0, float("nan"), 2.0], [1.0, 1.0, 2.0])


# FIT
def frontend_record(gain, curve=0.0, start=-0.1, stop=0.1, points=26, idle=60e-6):
    vd = np.linspace(start, stop, points)
    return {"v-sweep": vd + 0.7, "vd": vd,
            "pairp": idle - gain * vd + curve * vd ** 2, "pairn": idle + gain * vd + curve * vd ** 2}


def test_pair_currents_leave_out_the_agreement_levels():
    fits, vd = model_fit.pair_currents(frontend_record(80e-6, points=21))
    assert len(vd) == 18
    assert not np.any(np.isclose(vd, -0.09) | np.isclose(vd, 0.0) | np.isclose(vd, 0.09))
    assert np.polyval(np.polyder(fits["p"]), 0.0) == pytest.approx(-80e-6, rel=1e-6)
    assert np.polyval(np.polyder(fits["n"]), 0.0) == pytest.approx(80e-6, rel=1e-6)


def test_pair_currents_reject_short_or_garbled_sweeps():
    with pytest.raises(RecordError):
        model_fit.pair_currents(frontend_record(80e-6, start=-0.05))
    record = frontend_record(80e-6)
    record["pairp"] = -record["pairp"]
    with pytest.raises(RecordError):
        model_fit.pair_currents(record)
    del record["pairn"]
    with pytest.raises(RecordError):
        model_fit.pair_currents(record)


def test_compose_known_cubic():
    # pair currents I = 60 uA -+ 80 uA/V vd, rings f = 93 MHz - 0.8 MHz/uA (I - 60 uA) + c (I - 60 uA)^3
    gain, slope, cubic = 80e-6, -0.8e12, 2e21
    pair = {"p": np.array([-gain, 60e-6]), "n": np.array([gain, 60e-6])}
    rings = {side: np.array([cubic, -3 * cubic * 60e-6, slope + 3 * cubic * 60e-6 ** 2,
                             93e6 - slope * 60e-6 - cubic * 60e-6 ** 3]) for side in "pn"}
    vd = np.linspace(-0.1, 0.1, 26)
    cubics = model_fit.compose(pair, rings, vd)
    idle, gain_p, curve2, curve3 = cubics["p"][0]
    assert idle == pytest.approx(93e6)
    assert gain_p == pytest.approx(64e6)
    assert curve2 == pytest.approx(0.0, abs=1e-3)
    assert curve3 == pytest.approx(-cubic * gain ** 3)
    assert cubics["n"][0][1] == pytest.approx(-64e6)
    assert cubics["n"][0][3] == pytest.approx(cubic * gain ** 3)
    assert cubics["p"][1] < 1e-3


def test_compose_refuses_the_agreement_levels():
    pair = {"p": np.array([-80e-6, 60e-6]), "n": np.array([80e-6, 60e-6])}
    rings = {side: np.array([-0.8e12, 141e6]) for side in "pn"}
    with pytest.raises(RecordError):
        model_fit.compose(pair, rings, np.linspace(-0.1, 0.1, 21))


def test_ring_levels_and_curves_known_answer():
    curve = np.array([1e21, -2e15, -0.8e12, 141e6])
    currents_p = [69e-6, 63e-6, 58e-6, 53e-6]
    currents_n = currents_p[::-1]
    levels = model_fit.ring_levels(rings_record(curve, curve, currents_p, currents_n), 45e-9)
    assert [current for current, _ in levels["p"]] == pytest.approx(currents_p)
    expected = np.polyval(curve, np.array(currents_n))
    assert [frequency for _, frequency in levels["n"]] == pytest.approx(expected, rel=2e-6)
    curves = model_fit.ring_curves(levels)
    assert np.polyval(np.polyder(curves["p"]), 60e-6) == pytest.approx(np.polyval(np.polyder(curve), 60e-6), rel=1e-3)


def test_ring_curves_need_four_levels():
    curve = np.array([-0.8e12, 141e6])
    levels = model_fit.ring_levels(rings_record(curve, curve, [69e-6, 60e-6, 53e-6], [53e-6, 60e-6, 69e-6]), 45e-9)
    with pytest.raises(RecordError):
        model_fit.ring_curves(levels)


# RAIL TABLE
def rail_record(points=61):
    vd = np.linspace(-0.7, 0.5, points)
    steer = np.tanh(vd / 0.08)
    return {"vd": vd, "pairp": 60e-6 * (1.0 + steer), "pairn": 60e-6 * (1.0 - steer)}


def test_rail_table_interpolates_in_current_beyond_full_scale():
    record = rail_record()
    line = lambda current: 160e6 - 0.8e12 * current
    levels = {side: [(current, line(current)) for current in (0.0, 50e-6, 70e-6, 120e-6)] for side in "pn"}
    points, table = model_fit.rail_table(record, levels)
    assert points[0] == pytest.approx(-0.7) and points[-1] == pytest.approx(0.5)
    assert -0.1 in points and 0.1 in points
    assert not np.any((points > -0.1) & (points < 0.1))
    for side in "pn":
        current = np.interp(points, record["vd"], record[f"pair{side}"])
        assert table[side] == pytest.approx(line(current), rel=1e-9)


def test_rail_table_leaves_out_a_sweep_point_on_a_bound():
    # ss_cold's sweep printed -0.1 V a hair below the bound, which repeated the bound in the table
    record = rail_record()
    record["vd"] = np.where(np.isclose(record["vd"], -0.1), -0.1 - 1e-9, record["vd"])
    levels = {side: [(current, 160e6 - 0.8e12 * current) for current in (0.0, 120e-6)] for side in "pn"}
    points, _ = model_fit.rail_table(record, levels)
    assert np.all(np.diff(points) > 1e-6)


def test_rail_table_refuses_currents_beyond_its_levels():
    levels = {side: [(current, 100e6) for current in (10e-6, 50e-6, 70e-6, 110e-6)] for side in "pn"}
    with pytest.raises(RecordError):
        model_fit.rail_table(rail_record(), levels)


def test_rail_table_needs_points_beyond_both_ends():
    record = rail_record()
    keep = record["vd"] <= 0.1
    levels = {side: [(current, 100e6) for current in (0.0, 120e-6)] for side in "pn"}
    with pytest.raises(RecordError):
        model_fit.rail_table({name: value[keep] for name, value in record.items()}, levels)


# SPECTRUM
def tone_words(amplitude=7000.0, spurs=(), offset=12.0):
    index = np.arange(model_fit.WORDS)
    words = offset + amplitude * np.sin(2 * np.pi * 131 * index / model_fit.WORDS + 0.3)
    for spur_bin, spur in spurs:
        words = words + spur * np.cos(2 * np.pi * spur_bin * index / model_fit.WORDS)
    return words


def test_sndr_known_tone():
    total, snr, sdr = model_fit.sndr(tone_words(spurs=((500, 7.0),)))
    assert total == pytest.approx(60.0, abs=1e-6)
    assert snr == pytest.approx(60.0, abs=1e-6)
    assert sdr > 200.0
    assert model_fit.sndr(tone_words(spurs=((500, 14.0),)))[0] == pytest.approx(60.0 - 20 * math.log10(2), abs=1e-6)


def test_sndr_splits_harmonics_and_ignores_out_of_band():
    total, snr, sdr = model_fit.sndr(tone_words(spurs=((262, 7.0), (700, 7.0), (1500, 700.0))))
    assert sdr == pytest.approx(60.0, abs=1e-6)
    assert snr == pytest.approx(60.0, abs=1e-6)
    assert total == pytest.approx(60.0 - 10 * math.log10(2), abs=1e-6)


def test_sndr_rejects_wrong_input(tmp_path):
    with pytest.raises(RecordError):
        model_fit.sndr(tone_words()[:4000])
    with pytest.raises(RecordError):
        model_fit.sndr(tone_words(amplitude=1.0, spurs=((300, 50.0),)))
    path = tmp_path / "words.txt"
    path.write_text("12\n-40\n3.5\n")
    with pytest.raises(RecordError):
        model_fit.read_words(str(path))
    with pytest.raises(RecordError):
        model_fit.read_words(str(tmp_path / "none.txt"))


# NOISE SHARES
def sinc2_words(steps):
    taps = np.convolve(np.ones(32), np.ones(32)) / 1024.0
    return np.convolve(steps, taps)[len(taps) - 1::32][:model_fit.WORDS]


def test_inband_step_noise_matches_a_filtered_sequence():
    sigma = 0.02
    rng = np.random.default_rng(11)
    measured = []
    for _ in range(6):
        words = sinc2_words(rng.normal(0.0, sigma, 32 * (model_fit.WORDS + 2)))
        power = np.abs(np.fft.rfft(words)) ** 2
        # an FFT bin holds N S(f) of two-sided density, and a sine of amplitude A holds (N A / 2)^2
        measured.append(np.sum(power[1:model_fit.BAND_BINS + 1]) * 2 / model_fit.WORDS ** 2)
    expected = model_fit.inband_step_noise(lambda f: np.full_like(f, 2 * sigma ** 2 / 50e6))
    assert np.mean(measured) == pytest.approx(expected, rel=0.04)
    white_band = 2 * sigma ** 2 * model_fit.BAND_BINS / model_fit.WORDS / 32
    assert expected < white_band
    assert expected > 0.8 * white_band


def test_share_against_a_known_sine():
    amplitude = 5.0
    noise = 0.5 * amplitude ** 2 / 1e6
    droop = model_fit.sinc2_response(model_fit.tone_hz())[0] ** 2
    assert model_fit.share_db(amplitude, noise) == pytest.approx(60.0 + 10 * math.log10(droop))
    doubled = model_fit.share_db(2 * amplitude, noise)
    assert doubled == pytest.approx(model_fit.share_db(amplitude, noise) + 6.0206, abs=1e-3)
    with pytest.raises(RecordError):
        model_fit.share_db(amplitude, 0.0)


def test_sinc2_droop_at_the_band_edge():
    assert model_fit.sinc2_response(0.0)[0] == pytest.approx(1.0)
    edge = 20 * math.log10(model_fit.sinc2_response(390e3)[0])
    assert edge == pytest.approx(-1.8, abs=0.05)
    assert model_fit.sinc2_response(WORD_HZ)[0] < 1e-12


def test_power_sum():
    assert model_fit.power_sum_db([60.0, 60.0]) == pytest.approx(60.0 - 10 * math.log10(2))
    assert model_fit.power_sum_db([70.0, 60.0]) == pytest.approx(model_fit.power_sum_db([60.0, 70.0]))


# NOISE FITS
def test_white_and_flicker_known_answer():
    frequency = np.logspace(1, 8, 71)
    white, flicker = model_fit.white_and_flicker(frequency, 4e-15 + 3e-10 / frequency, 100.0, 1e6)
    assert white == pytest.approx(4e-15, rel=1e-6)
    assert flicker == pytest.approx(3e-10, rel=1e-6)
    doubled = model_fit.white_and_flicker(frequency, 8e-15 + 3e-10 / frequency, 100.0, 1e6)
    assert doubled[0] == pytest.approx(8e-15, rel=1e-6)


def test_white_and_flicker_reject_too_few_points():
    with pytest.raises(RecordError):
        model_fit.white_and_flicker(np.array([1e3, 1e4]), np.array([1e-15, 1e-15]), 100.0, 1e6)


def test_equivalent_density():
    low, high = model_fit.band_edges()
    assert low == pytest.approx(WORD_HZ / 4096)
    assert high == pytest.approx(1022 * WORD_HZ / 4096)
    assert model_fit.equivalent_density(4e-15, 0.0) == 4e-15
    assert model_fit.equivalent_density(0.0, 1e-10) == pytest.approx(1e-10 * math.log(1022) / (high - low))


def test_kappa2_known_answer():
    # equal edges: S / (4 I^2)
    assert model_fit.kappa2((1e-23, 1e-23), (80e-6, 80e-6)) == pytest.approx(1e-23 / (4 * 80e-6 ** 2))
    # an edge twice as fast takes a third of the period and counts a quarter as much per unit of noise
    one = model_fit.kappa2((1e-23, 0.0), (80e-6, 40e-6))
    assert one == pytest.approx(1e-23 / 80e-6 ** 3 / (2 * (1 / 80e-6 + 1 / 40e-6)))
    with pytest.raises(RecordError):
        model_fit.kappa2((1e-23, 1e-23), (0.0, 80e-6))


def test_stage_flicker_known_answer():
    # equal edges: S_y = b / (60 I^2) for 15 stages
    assert model_fit.stage_flicker((2e-17, 2e-17), (80e-6, 80e-6)) == pytest.approx(2 * 2e-17 / (60 * 80e-6 ** 2))


# RAW FILES AND DEVICE GROUPS
def write_raw(path, names, rows, flags="real"):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_n.xvi.xm1.nsg13_lv_nmos",
               "onoise_n.xvi.xm1.nsg13_lv_nmos_idid", "onoise_n.xvi.xr1.nr1",
               "onoise_n.xvi.xr1.nr1_body thermal noise", "onoise_riref", "onoise_spectrum"]


def noise_rows(scale=1.0):
    rows = []
    for frequency in (1e2, 1e3, 1e4, 1e5):
        pair, resistor, reference = 3e-9, 4e-9 * scale, 1e-12
        total = math.sqrt(pair ** 2 + resistor ** 2 + reference ** 2)
        rows.append([frequency, total / 2.0, pair, pair, resistor, resistor, reference, total])
    return rows


def test_raw_and_device_totals(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, NOISE_NAMES, noise_rows())
    raw = model_fit.read_raw(str(path))
    assert raw["frequency"] == pytest.approx([1e2, 1e3, 1e4, 1e5])
    totals = model_fit.device_totals(raw)
    assert sorted(totals) == ["riref", "xvi.xm1", "xvi.xr1"]
    power = model_fit.group_power(totals, {"pair": ["xvi.xm*"], "degeneration": ["xvi.xr1"], "bias": ["riref"]})
    assert power["degeneration"] == pytest.approx(np.full(4, 16e-18))
    assert power["pair"] == pytest.approx(np.full(4, 9e-18))


def test_device_groups_must_cover_every_device_once(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, NOISE_NAMES, noise_rows())
    totals = model_fit.device_totals(model_fit.read_raw(str(path)))
    with pytest.raises(RecordError):
        model_fit.group_power(totals, {"pair": ["xvi.xm*"], "degeneration": ["xvi.xr1"]})
    with pytest.raises(RecordError):
        model_fit.group_power(totals, {"all": ["xvi.*", "riref"], "degeneration": ["xvi.xr1"]})


def test_device_totals_must_add_up(tmp_path):
    rows = noise_rows()
    for row in rows:
        row[-1] *= 1.5
    path = tmp_path / "noise.raw"
    write_raw(path, NOISE_NAMES, rows)
    with pytest.raises(RecordError):
        model_fit.device_totals(model_fit.read_raw(str(path)))


def test_raw_rejects_garbled_files(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, NOISE_NAMES, noise_rows())
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(RecordError):
        model_fit.read_raw(str(path))
    path.write_text(text.replace("3.000000000e-09", "three", 1))
    with pytest.raises(RecordError):
        model_fit.read_raw(str(path))
    write_raw(path, NOISE_NAMES, noise_rows(), flags="complex")
    with pytest.raises(RecordError):
        model_fit.read_raw(str(path))
    with pytest.raises(RecordError):
        model_fit.read_raw(str(tmp_path / "none.raw"))
