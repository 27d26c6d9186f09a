#!/usr/bin/env python3
# ============================================================================
# plot_levels.py  SNDR-versus-level curve and -6 dBFS spectra
# ============================================================================
"""Usage: plot_levels.py [--levels doc/sndr_levels.csv] [--spectra build/sndr_levels] [--doc doc]

The -6 dBFS bitstreams come from a level sweep (bits_typical_1.txt) or from
the model bench of a sign-off run (spec/model/typical_speed_1/bits.txt).
"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import sndr  # noqa: E402

SPEED_NAMES = {1: "2.048 MS/s", 0: "256 kS/s"}
STYLES = {"typical": "-o", "slow_cold": "--s", "fast_hot": ":^"}


def read_levels(path):
    curves = {}
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
        for row in csv.DictReader(lines):
            if not row["sndr_db"]:
                continue
            key = (row["corner"], int(row["speed"]))
            curves.setdefault(key, []).append((float(row["level_dbfs"]), float(row["sndr_db"])))
    if not curves:
        raise SystemExit(f"error: {path} holds no SNDR values")
    return curves


def plot_levels(curves, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, speed in zip(axes, (1, 0)):
        for (corner, curve_speed), points in sorted(curves.items()):
            if curve_speed != speed:
                continue
            points.sort()
            axis.plot([p[0] for p in points], [p[1] for p in points],
                      STYLES.get(corner, "-"), markersize=3, label=corner)
        axis.axhline(72, color="grey", linewidth=0.8)
        axis.set_title(SPEED_NAMES[speed], fontsize=9)
        axis.set_xlabel("input level (dBFS)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("SNDR (dB, model, noise estimated)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def bits_file(data, speed):
    found = [data / f"bits_typical_{speed}.txt"]
    found += sorted(data.glob(f"spec/model/typical_speed_{speed}*/bits.txt"))
    found = [path for path in found if path.is_file()]
    if not found:
        raise SystemExit(f"error: no -6 dBFS bitstream at typical, speed {speed}, under {data}")
    return found[0]


def plot_spectra(data, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, speed in zip(axes, (1, 0)):
        bits = sndr.load_bits(bits_file(data, speed))
        levels = sndr.bits_to_levels(bits)
        power = sndr.spectrum(levels)
        window = sndr.blackman_harris(len(levels))
        full_scale = np.sum(window) ** 2 / (4 * np.sum(window ** 2))   # peak bin of a full-scale tone
        frequency = np.arange(len(power)) / len(levels)
        value, _ = sndr.sndr(levels, tone=53)
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30),
                      linewidth=0.4)
        axis.axvline(1 / (2 * sndr.OSR), color="grey", linewidth=0.8)
        axis.set_title(f"{SPEED_NAMES[speed]}, typical, -6 dBFS, SNDR {value:.1f} dB (estimate)",
                       fontsize=9)
        axis.set_xlabel("frequency / fs")
        axis.set_ylim(-160, 10)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("dBFS (Blackman-Harris, 65536 points)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--levels", default="doc/sndr_levels.csv")
    parser.add_argument("--spectra", default="build/sndr_levels")
    parser.add_argument("--doc", default="doc")
    options = parser.parse_args(argv)
    doc = ROOT / options.doc
    doc.mkdir(parents=True, exist_ok=True)
    plot_levels(read_levels(ROOT / options.levels), doc / "model_sndr_levels.png")
    plot_spectra(ROOT / options.spectra, doc / "model_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
