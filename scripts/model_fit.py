"""Fits, noise estimates and spectra behind the real-number model."""

import fnmatch
import math
import os

import numpy as np

from ringmeas import RecordError, column, node_edges, plateaus, ring_points, window_average

CLOCK_HZ = 50e6
STATES = 30
FULL_SCALE_STATES = 16.8
FULL_SCALE_V = 0.2
CHECK_VD = (-0.09, 0.0, 0.09)          # agreement levels, kept out of every fit
CHECK_CLEARANCE_V = 1e-3
DECIMATION = 32
WORDS = 4096
TONE_BIN = 131
BAND_BINS = 1022                       # 390 kHz at 1.5625 MS/s
HARMONICS = 7
AMPLITUDE_V = 0.089


# NGSPICE ASCII RAW FILES
def read_raw(path):
    """Vectors of a real ASCII raw file with one plot, by name."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    names = []
    index = 0
    try:
        while not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        index += 1
        while not lines[index].startswith("Values:"):
            fields = lines[index].split("\t")
            names.append(fields[2])
            index += 1
    except IndexError:
        raise RecordError(f"{path}: header cut short") from None
    if header.get("Flags") != "real":
        raise RecordError(f"{path}: not a real plot")
    try:
        points = int(header["No. Points"])
        count = int(header["No. Variables"])
    except (KeyError, ValueError):
        raise RecordError(f"{path}: no point or variable count") from None
    if count != len(names) or points < 1:
        raise RecordError(f"{path}: {len(names)} variables listed, header says {count}")
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise RecordError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise RecordError(f"{path}: not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RecordError(f"{path}: points out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite values")
    return {name: data[:, position] for position, name in enumerate(names)}


# FRONT END
def clear_of_checks(vd):
    """Mask of the points that lie away from the agreement levels."""
    vd = np.asarray(vd, dtype=float)
    near = np.zeros(len(vd), dtype=bool)
    for level in CHECK_VD:
        near |= np.abs(vd - level) < CHECK_CLEARANCE_V
    return ~near


def pair_currents(record, degree=5):
    """Polynomials of each pair current in vd, from the DC sweep, with the agreement levels left out."""
    vd = column(record, "vd")
    keep = clear_of_checks(vd)
    vd = vd[keep]
    if len(vd) < degree + 4:
        raise RecordError(f"{len(vd)} sweep points clear of the agreement levels")
    if vd.min() > -0.5 * FULL_SCALE_V + 1e-3 or vd.max() < 0.5 * FULL_SCALE_V - 1e-3:
        raise RecordError("the sweep does not span the full scale")
    fits = {}
    for side in ("p", "n"):
        current = column(record, f"pair{side}")[keep]
        if np.any(current <= 0):
            raise RecordError(f"pair {side} current is not positive")
        fits[side] = np.polyfit(vd, current, degree)
        residual = np.max(np.abs(np.polyval(fits[side], vd) - current))
        if residual > 1e-3 * np.ptp(current):
            raise RecordError(f"pair {side} current is not smooth in vd (residual {residual:.3g} A)")
    return fits, vd


# RINGS
def ring_levels(record, window):
    """(current, frequency) of each ring at each forced pair current, over the same whole periods."""
    time = column(record, "time")
    level = 0.5 * float(np.median(column(record, "vdd")))
    currents = {side: column(record, f"i{side}") for side in ("p", "n")}
    edges = {side: node_edges(record, f"r{side}", level) for side in ("p", "n")}
    levels = {"p": [], "n": []}
    for start, stop, _ in plateaus(time, currents["p"], tolerance=1e-9, minimum=window):
        inside = (time >= stop - window) & (time <= stop)
        if np.ptp(currents["n"][inside]) > 1e-9:
            raise RecordError(f"ring N current moves inside the window ending at {stop:.4g} s")
        for side in ("p", "n"):
            levels[side].append(tuple(window_average(time, currents[side], edges[side], stop - window, stop)))
    return levels


def ring_curves(levels, minimum=4):
    """Cubic of each ring's frequency in its forced current (exact through four levels)."""
    curves = {}
    for side, points in levels.items():
        if len(points) < minimum:
            raise RecordError(f"ring {side.upper()}: {len(points)} current levels, {minimum} needed")
        current, frequency = (np.array(values) for values in zip(*points))
        if len(np.unique(np.round(current * 1e9))) < minimum:
            raise RecordError(f"ring {side.upper()}: current levels repeat")
        curves[side] = np.polyfit(current, frequency, 3)
    return curves


def compose(pair_fits, ring_fits, vd):
    """Each ring's frequency through its pair current, fitted as a cubic in vd.

    Returns, per ring, the model's (idle, gain, curve2, curve3) and the largest residual in Hz.
    """
    vd = np.asarray(vd, dtype=float)
    if np.any(~clear_of_checks(vd)):
        raise RecordError("a fit point lies on an agreement level")
    cubics = {}
    for side in ("p", "n"):
        frequency = np.polyval(ring_fits[side], np.polyval(pair_fits[side], vd))
        coefficients = np.polyfit(vd, frequency, 3)
        residual = float(np.max(np.abs(np.polyval(coefficients, vd) - frequency)))
        cubics[side] = (tuple(float(value) for value in coefficients[::-1]), residual)
    return cubics


def rail_table(rail_record, levels, low=-0.5 * FULL_SCALE_V, high=0.5 * FULL_SCALE_V):
    """Each ring's frequency beyond the cubic's range, from the wide DC sweep's pair currents.

    levels holds each ring's (current, frequency) points, those of the fit and those at the rails. The
    frequency is interpolated in current between them, since the pair current beyond full scale runs far
    outside the fit's levels. Returns the vd points (the bounds and every sweep point beyond them) and each
    ring's frequency there.
    """
    vd = column(rail_record, "vd")
    if np.any(np.diff(vd) <= 0):
        raise RecordError("the rail sweep does not rise in vd")
    if not np.any(vd < low) or not np.any(vd > high):
        raise RecordError("the rail sweep does not reach beyond full scale on both sides")
    # A sweep point within a microvolt of a bound repeats the bound in the printed table, so it is left out.
    clear = 1e-6
    points = np.concatenate(([low], vd[vd < low - clear], [high], vd[vd > high + clear]))
    points.sort()
    table = {}
    for side in ("p", "n"):
        current = np.interp(points, vd, column(rail_record, f"pair{side}"))
        known, frequency = (np.array(values) for values in zip(*sorted(levels[side])))
        if current.min() < known.min() - 1e-9 or current.max() > known.max() + 1e-9:
            raise RecordError(f"ring {side.upper()}: the rail sweep's currents leave the measured levels")
        table[side] = np.interp(current, known, frequency)
    return points, table


def ring_hz(cubic, vd):
    idle, gain, curve2, curve3 = cubic
    return idle + vd * (gain + vd * (curve2 + vd * curve3))


def mean_step(frequency_p, frequency_n):
    """Mean differential phase step a clock, in states."""
    return STATES * (frequency_p - frequency_n) / CLOCK_HZ


# AGREEMENT
def transistor_steps(records, window):
    """(vd, mean step) of the extracted converter at each agreement level, from the rings' crossing times."""
    found = {}
    for record in records:
        for source, vd_p, frequency_p, vd_n, frequency_n in ring_points(record, window):
            for level in CHECK_VD:
                if abs(source - level) < CHECK_CLEARANCE_V:
                    if level in found:
                        raise RecordError(f"two input levels at vd = {level:+.3f} V")
                    found[level] = (0.5 * (vd_p + vd_n), mean_step(frequency_p, frequency_n))
    missing = [level for level in CHECK_VD if level not in found]
    if missing:
        raise RecordError("no settled input level at vd = " + ", ".join(f"{level:+.3f}" for level in missing) + " V")
    return [found[level] for level in CHECK_VD]


def step_errors(model_steps, transistor_steps):
    """Each level's |model - transistor| as % of the full-scale span, and the worst of them."""
    model_steps = np.asarray(model_steps, dtype=float)
    transistor_steps = np.asarray(transistor_steps, dtype=float)
    if model_steps.shape != (len(CHECK_VD),) or transistor_steps.shape != model_steps.shape:
        raise RecordError(f"{len(CHECK_VD)} levels needed on each side")
    if not (np.all(np.isfinite(model_steps)) and np.all(np.isfinite(transistor_steps))):
        raise RecordError("a step is not finite")
    errors = 100.0 * np.abs(model_steps - transistor_steps) / FULL_SCALE_STATES
    return errors, float(np.max(errors))


# NOISE
def device_totals(raw):
    """Each device's output noise density by instance path, and the total, from a noise raw file.

    A device's own vector holds its total; its sources (idid, flicker, body thermal noise and so on)
    are further vectors named after it.
    """
    names = [name for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in raw or "inoise_spectrum" not in raw or "frequency" not in raw:
        raise RecordError("noise record lacks its spectra")
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other) and name[len(other)] in "_ " for other in names):
            continue
        # onoise_riref at the top level, onoise_n.xvi.xm1.nsg13_lv_nmos inside a subcircuit
        parts = name[len("onoise_"):].split(".")
        path = parts[0] if len(parts) == 1 else ".".join(parts[1:-1])
        if not path or path in totals:
            raise RecordError(f"noise vector {name} has no single instance path")
        totals[path] = raw[name]
    if not totals:
        raise RecordError("noise record holds no device contributions")
    summed = np.sqrt(sum(density ** 2 for density in totals.values()))
    if np.max(np.abs(summed / raw["onoise_spectrum"] - 1.0)) > 1e-3:
        raise RecordError("device contributions do not add up to the output noise")
    return totals


def group_power(totals, groups):
    """Output noise power density of each group; every device must fall in exactly one group."""
    power = {group: 0.0 for group in groups}
    for path, density in totals.items():
        owners = [group for group, patterns in groups.items()
                  if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns)]
        if len(owners) != 1:
            raise RecordError(f"device {path} falls in {len(owners)} noise groups")
        power[owners[0]] = power[owners[0]] + density ** 2
    return power


def white_and_flicker(frequency, density2, low, high):
    """a and b of density2 = a + b / f, fitted over [low, high] Hz with equal relative weight."""
    frequency = np.asarray(frequency, dtype=float)
    density2 = np.asarray(density2, dtype=float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 4:
        raise RecordError(f"fewer than four noise points between {low:g} and {high:g} Hz")
    f, s = frequency[inside], density2[inside]
    if np.any(s <= 0):
        raise RecordError("noise density is not positive")
    matrix = np.column_stack((1.0 / s, 1.0 / (f * s)))
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(len(f)), rcond=None)
    if flicker < 0:
        return float(np.exp(np.mean(np.log(s)))), 0.0
    if white < 0:
        return 0.0, float(np.exp(np.mean(np.log(s * f))))
    return float(white), float(flicker)


def band_edges(words=WORDS, band_bins=BAND_BINS):
    """Lowest and highest frequency of the FFT band, bins 1 .. band_bins."""
    word_hz = CLOCK_HZ / DECIMATION
    return word_hz / words, band_bins * word_hz / words


def equivalent_density(white, flicker):
    """White density, in the same unit, that holds the band power of a + b / f."""
    low, high = band_edges()
    return white + flicker * math.log(high / low) / (high - low)


def kappa2(edge_noise, edge_current):
    """White-FM jitter of one ring, timing variance per second, from one stage's edge noise.

    A stage switching with current I charges its node through one delay t. Its noise current of
    one-sided density S, taken over that delay, moves the crossing by a variance of S t / (2 I^2).
    The 15 falling edges of a period carry the NMOS path (S_n, I_n), the 15 rising ones the PMOS
    path, with t proportional to 1 / I and 15 (t_n + t_p) = T. Summed over the 30 edges of a period
    and divided by T, kappa2 = (S_n / I_n^3 + S_p / I_p^3) / (2 (1 / I_n + 1 / I_p)).
    """
    noise_n, noise_p = edge_noise
    current_n, current_p = edge_current
    if min(current_n, current_p) <= 0 or min(noise_n, noise_p) < 0:
        raise RecordError("stage edge currents must be positive and noise not negative")
    return (noise_n / current_n ** 3 + noise_p / current_p ** 3) / (2.0 * (1.0 / current_n + 1.0 / current_p))


def stage_flicker(edge_flicker, edge_current, stages=15):
    """1/f coefficient of one ring's relative frequency, from one stage's edge flicker coefficients.

    Each edge's share of the period is t / T = (1 / I) / (15 (1 / I_n + 1 / I_p)), and the 15 stages
    are uncorrelated, so S_y(f) = 15 ((t_n / T)^2 b_n / I_n^2 + (t_p / T)^2 b_p / I_p^2) / f.
    """
    flicker_n, flicker_p = edge_flicker
    current_n, current_p = edge_current
    total = stages * (1.0 / current_n + 1.0 / current_p)
    share_n = 1.0 / current_n / total
    share_p = 1.0 / current_p / total
    return stages * (share_n ** 2 * flicker_n / current_n ** 2 + share_p ** 2 * flicker_p / current_p ** 2)


# SPECTRUM
def sndr(words, tone_bin=TONE_BIN, band_bins=BAND_BINS, harmonics=HARMONICS):
    """SNDR of a coherent tone over bins 1 .. band_bins, no window, and its split into
    the harmonic bins and the rest. Returns (sndr, snr without harmonics, sdr) in dB."""
    words = np.asarray(words, dtype=float)
    if words.ndim != 1 or len(words) != WORDS:
        raise RecordError(f"{words.size} words, {WORDS} expected")
    if not np.all(np.isfinite(words)):
        raise RecordError("a word is not finite")
    power = np.abs(np.fft.rfft(words)) ** 2
    band = np.arange(1, band_bins + 1)
    if int(band[np.argmax(power[band])]) != tone_bin:
        raise RecordError(f"the largest in-band bin is not the tone's bin {tone_bin}")
    signal = power[tone_bin]
    harmonic_bins = [tone_bin * order for order in range(2, harmonics + 1) if tone_bin * order <= band_bins]
    distortion = float(np.sum(power[harmonic_bins]))
    rest = float(np.sum(power[band])) - signal - distortion
    if rest <= 0:
        raise RecordError("no noise in the band")
    snr = 10.0 * math.log10(signal / rest)
    sdr = 10.0 * math.log10(signal / distortion) if distortion > 0 else math.inf
    return 10.0 * math.log10(signal / (rest + distortion)), snr, sdr


def read_words(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    with open(path) as handle:
        try:
            words = [int(line) for line in handle if line.strip()]
        except ValueError:
            raise RecordError(f"{path}: a line is not a whole number") from None
    return np.array(words, dtype=float)


# NOISE SHARES
def sinc2_response(frequency_hz, decimation=DECIMATION):
    """|H| of the sinc2 filter at the clock rate, 1 at DC."""
    cycles = np.atleast_1d(np.asarray(frequency_hz, dtype=float)) / CLOCK_HZ
    return (np.sinc(decimation * cycles) / np.sinc(cycles)) ** 2


def inband_step_noise(density, words=WORDS, band_bins=BAND_BINS, fine=64):
    """Expected in-band power, in step^2 at the DC gain, of step noise of one-sided density
    density(f) (step^2 per Hz at the clock rate), after the sinc2 filter and decimation, summed
    over FFT bins 1 .. band_bins of words words. Every alias of each bin is folded in."""
    word_hz = CLOCK_HZ / DECIMATION
    bin_hz = word_hz / words
    total = 0.0
    offsets = (np.arange(fine) + 0.5) / fine - 0.5
    for alias in range(DECIMATION):
        for sign in (1, -1):
            if alias == 0 and sign == -1:
                continue
            centre = alias * word_hz + sign * (np.arange(1, band_bins + 1)[:, None] + offsets[None, :]) * bin_hz
            centre = np.abs(centre)
            keep = centre < 0.5 * CLOCK_HZ
            frequency = centre[keep]
            total += float(np.sum(density(frequency) * sinc2_response(frequency) ** 2) * bin_hz / fine)
    return total


def share_db(signal_amplitude, noise_power):
    """Signal of a sine of the given amplitude against a noise power, in dB."""
    if noise_power <= 0:
        raise RecordError("noise power is not positive")
    return 10.0 * math.log10(0.5 * signal_amplitude ** 2 * sinc2_response(tone_hz())[0] ** 2 / noise_power)


def tone_hz(tone_bin=TONE_BIN, words=WORDS):
    return tone_bin * CLOCK_HZ / DECIMATION / words


def power_sum_db(shares):
    return -10.0 * math.log10(sum(10.0 ** (-share / 10.0) for share in shares))
