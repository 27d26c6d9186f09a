#!/usr/bin/env python3
# ============================================================================
# loop_margin.py  integrator loop phase margins from AC data
# ============================================================================
"""Read the loop gains that the loop decks write and print the phase margins.

Usage: loop_margin.py [FOLDER]   (default $SIGNOFF_DIR)
"""

import math
import os
import sys

import numpy as np

PHASES = ("p1", "p2")
CM_LIMIT_V = 0.020


class LoopError(Exception):
    pass


# ---------------------------------------------------------------- reading

def load(path, names):
    """Return the first column and a dict of name to vector from a wrdata file.

    A complex vector fills two columns under one name (real, then imaginary),
    a real vector one.
    """
    if not os.path.isfile(path):
        raise LoopError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2:
        raise LoopError(f"{path}: no data rows")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise LoopError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path}: non-finite value")

    vectors = {}
    for name in names:
        columns = [index for index, field in enumerate(header) if field.lower() == name]
        if len(columns) == 1:
            vectors[name] = table[:, columns[0]]
        elif len(columns) == 2:
            vectors[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            raise LoopError(f"{path}: header has {len(columns)} columns for {name}")
    return table[:, 0], vectors


# ---------------------------------------------------------------- loop gain

def phase_margin(frequency, loop):
    """Lowest phase margin over the downward unity-gain crossings, and its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) != len(loop) or len(loop) < 3:
        raise LoopError("too few points")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency does not increase")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise LoopError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise LoopError("loop gain is below one at the lowest frequency")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise LoopError("loop gain is negative at the lowest frequency (positive feedback)")

    decibels = 20 * np.log10(magnitude)
    crossings = np.nonzero((decibels[:-1] >= 0) & (decibels[1:] < 0))[0]
    if len(crossings) == 0:
        raise LoopError("no unity-gain crossing in the frequency range")

    margins = []
    for index in crossings:
        span = decibels[index] - decibels[index + 1]
        share = decibels[index] / span
        log_f = math.log10(frequency[index]) + share * (
            math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + angle, 10 ** log_f))
    return min(margins)


# ---------------------------------------------------------------- figures

def figures(folder):
    """Return (name, value) pairs for both phases and their worst."""
    names = [f"cm_{p}" for p in PHASES] + [f"cm_dm_{p}" for p in PHASES]
    _, operating = load(os.path.join(folder, "loop_op.dat"), names)
    for name in names:
        error = float(operating[name][0])
        if abs(error) > CM_LIMIT_V:
            raise LoopError(f"{name}: output common mode is {1000 * error:.1f} mV from vcmo "
                            f"(limit {1000 * CM_LIMIT_V:.0f} mV)")

    result = []
    frequency, dm = load(os.path.join(folder, "loop_dm.dat"), [f"t_{p}" for p in PHASES])
    margins = {}
    for phase in PHASES:
        margin, crossing = phase_margin(frequency, dm[f"t_{phase}"])
        margins[phase] = margin
        result.append((f"pm_{phase}_deg", margin))
        result.append((f"ugf_{phase}_mhz", crossing / 1e6))
    result.append(("pm_deg", min(margins.values())))

    frequency, cm = load(os.path.join(folder, "loop_cm.dat"), [f"t_{p}" for p in PHASES])
    margins = {}
    for phase in PHASES:
        margin, crossing = phase_margin(frequency, cm[f"t_{phase}"])
        margins[phase] = margin
        result.append((f"cm_pm_{phase}_deg", margin))
        result.append((f"cm_ugf_{phase}_mhz", crossing / 1e6))
    result.append(("cm_pm_deg", min(margins.values())))

    for phase in PHASES:
        result.append((f"cm_error_{phase}_mv", 1000 * float(operating[f"cm_{phase}"][0])))
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    try:
        pairs = figures(folder)
    except LoopError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in pairs:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
