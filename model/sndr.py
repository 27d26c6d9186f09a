#!/usr/bin/env python3
# ============================================================================
# sndr.py  in-band SNDR of a modulator bitstream
# ============================================================================
"""Usage: sndr.py FILE [--osr N]   prints sndr_db and the tone bin."""

import argparse
import sys

import numpy as np

OSR = 128
DC_BINS = 4          # main lobe of the 4-term Blackman-Harris window
SIGNAL_BINS = 5      # either side of the tone's peak bin


class BitstreamError(Exception):
    pass


# ---------------------------------------------------------------- reading

def load_bits(path):
    """Return the bits of a file holding one 0 or 1 per line."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise BitstreamError(f"{path}: {error.strerror}") from None
    if not lines:
        raise BitstreamError(f"{path}: no bits")
    bad = [index for index, line in enumerate(lines) if line not in ("0", "1")]
    if bad:
        raise BitstreamError(f"{path}: line {bad[0] + 1} is {lines[bad[0]]!r}, not a bit")
    return np.array([int(line) for line in lines], dtype=float)


# ---------------------------------------------------------------- spectrum

def blackman_harris(length):
    n = np.arange(length)
    phase = 2 * np.pi * n / length
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def spectrum(samples):
    """One-sided power spectrum of the windowed samples, in bins 0 .. N/2."""
    samples = np.asarray(samples, dtype=float)
    window = blackman_harris(len(samples))
    transform = np.fft.rfft((samples - samples.mean()) * window)
    return np.abs(transform) ** 2 / np.sum(window ** 2)


# ---------------------------------------------------------------- SNDR

def sndr(samples, osr=OSR, tone=None):
    """Return (SNDR in dB, tone bin) over the band 0 .. fs/(2 osr).

    The tone is the given bin, or else the largest bin in the band above the
    DC bins. Its power is the sum of the bins within SIGNAL_BINS of it, the
    rest of the band is noise and distortion.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 1024:
        raise BitstreamError(f"{len(samples)} samples, at least 1024 needed")
    if not np.all(np.isfinite(samples)):
        raise BitstreamError("non-finite sample")
    power = spectrum(samples)
    band = len(samples) // (2 * osr)
    if band <= DC_BINS + 2 * SIGNAL_BINS:
        raise BitstreamError(f"band of {band} bins is too narrow")

    in_band = power[:band + 1].copy()
    in_band[:DC_BINS] = 0.0
    if tone is None:
        tone = int(np.argmax(in_band))
    if tone <= DC_BINS + SIGNAL_BINS or tone > band - SIGNAL_BINS:
        raise BitstreamError(f"tone at bin {tone} is too close to DC or to the band edge")

    signal_range = slice(tone - SIGNAL_BINS, tone + SIGNAL_BINS + 1)
    signal = in_band[signal_range].sum()
    in_band[signal_range] = 0.0
    noise = in_band.sum()
    if noise <= 0:
        raise BitstreamError("no noise in band")
    return 10 * np.log10(signal / noise), tone


def bits_to_levels(bits):
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--osr", type=int, default=OSR)
    arguments = parser.parse_args(argv)
    try:
        value, tone = sndr(bits_to_levels(load_bits(arguments.file)), arguments.osr)
    except BitstreamError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.2f}")
    print(f"tone_bin = {tone}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
