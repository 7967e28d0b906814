#!/usr/bin/env python3
"""SNDR of the model's words for the -1 dBFS tone in the 390 kHz band."""

import sys

from model_fit import read_words, sndr
from ringmeas import RecordError, report, run


def main():
    if len(sys.argv) != 2:
        raise RecordError("usage: model_spectrum.py WORDS")
    total, snr, sdr = sndr(read_words(sys.argv[1]))
    report("sndr_db", total)
    report("snr_db", snr)
    report("sdr_db", sdr)


if __name__ == "__main__":
    run(main)
