#!/usr/bin/env python3
"""Datasheet curves from the benches' own records of a signoff run."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model_fit import read_words, sndr
from ringmeas import RecordError
from tuning_fit import FULL_SCALE_V, curve as tuning_curve, read_levels as tuning_levels

CORNERS = ("tt", "ss_cold", "ff_hot")
GENERATOR = "scripts/datasheet_plots.py"


def save(figure, path, source):
    # PNG text chunks carry the generator and the run, as the committed plots must say both
    if "build/" in source:
        source = source[source.index("build/"):]
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Source": source})
    plt.close(figure)


# TUNING CURVE
def tuning_curves(folder):
    curves = {}
    for corner in CORNERS:
        records = tuning_levels(os.path.join(folder, "tuning", corner))
        vd_p, ring_p, vd_n, ring_n, gain_hz_v, deviation = tuning_curve(records)
        span = gain_hz_v * FULL_SCALE_V
        vd = 0.5 * (vd_p + vd_n)
        curves[corner] = (vd, (ring_p - ring_n) / 1e6, 100.0 * deviation / span)
    return curves


def plot_tuning(folder, path):
    curves = tuning_curves(folder)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, (vd, difference, deviation) in curves.items():
        upper.plot(1e3 * vd, difference, marker="o", markersize=3, label=corner)
        lower.plot(1e3 * vd, deviation, marker="o", markersize=3, label=corner)
    upper.set_ylabel("fP - fN (MHz)")
    upper.set_title("Tuning curve, extracted core")
    lower.axhline(0.05, color="grey", linestyle="--", linewidth=0.8)
    lower.axhline(-0.05, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylabel("deviation from line (% of span)")
    lower.set_xlabel("vd (mV)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path, f"tuning bench records in {folder}")


# OUTPUT SPECTRUM
# The model's words of the -1 dBFS tone, no window, as the model bench takes its SNDR.
WORD_HZ = 50e6 / 32
BAND_HZ = 390e3


def plot_spectrum(folder, corner, path):
    words = read_words(os.path.join(folder, "model", corner, "model_words.txt"))
    total, _, _ = sndr(words)
    power = np.abs(np.fft.rfft(words)) ** 2
    power_db = 10.0 * np.log10(np.maximum(power, 1e-30) / power.max())
    frequency = np.arange(len(power)) * WORD_HZ / len(words)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(frequency[1:] / 1e3, power_db[1:], linewidth=0.6)
    axes.axvline(BAND_HZ / 1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB of the tone)")
    axes.set_title(f"Model at {corner}, -1 dBFS at 49.97 kHz, SNDR {total:.1f} dB", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, path, f"model bench record in {folder}/model/{corner}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a signoff run, e.g. build/signoff/megring/spec")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--corner", default="tt", help="the model spectrum's corner")
    arguments = parser.parse_args()
    try:
        plot_tuning(arguments.spec, os.path.join(arguments.out, "tuning_curve.png"))
        plot_spectrum(arguments.spec, arguments.corner, os.path.join(arguments.out, "model_spectrum.png"))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
